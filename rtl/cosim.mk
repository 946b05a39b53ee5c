# cal_sar for ngspice d_cosim, built with Verilator through ngspice's vlnggen

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/cal_sar_cosim.so
COSIM_RTL := rtl/cal_sar_cosim.sv rtl/cal_sar.sv
COSIM_WORK := $(COSIM_DIR)/vlnggen

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB)

# vlnggen names its library after the first .v file it is given, so with .sv sources it
# writes a bare ".so". It runs in a scratch folder and the library is moved out by pattern.
# --x-initial-edge clears the flops at the first evaluation when reset is low from time zero.
# CXXFLAGS and OBJCACHE are cleared so that nothing from the caller's environment (such
# as -march=native) reaches the compiler, and -n keeps a user's .spiceinit out.
# The link named $ROOT lets decks run by hand from build/cosim find the library.
$(COSIM_LIB): $(COSIM_RTL) rtl/cosim.mk
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && env -u CXXFLAGS -u CPPFLAGS OBJCACHE= \
		ngspice -n vlnggen -- --top-module cal_sar_cosim --x-initial-edge -Wall \
		$(abspath $(COSIM_RTL)) < /dev/null > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@library=$$(find $(COSIM_WORK) -maxdepth 1 -name '*.so'); \
	if [ -z "$$library" ]; then cat $(COSIM_WORK)/vlnggen.log; exit 1; fi; \
	echo "mv $$library $@"; mv "$$library" $@
	rm -rf $(COSIM_WORK)
	ln -sfn ../.. '$(COSIM_DIR)/$$ROOT'

cosim-clean:
	rm -rf $(COSIM_DIR)
