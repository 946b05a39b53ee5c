# tonic-dband: daily targets

CONFIG := signoff/tonic_dband.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)
CORNERS := tt slow_cold fast_hot

include rtl/cosim.mk

.PHONY: all typ corners cal powerup device lineq test layout extract model datasheet clean

all: cosim

# S21, S11, noise figure and power at typical, after calibration
typ: cosim
	$(SIM) sparam --corner tt

# the same at every corner, then the start-up transient over a short mismatch run
corners: cosim
	for corner in $(CORNERS); do $(SIM) sparam --corner $$corner || exit 1; done
	$(SIM) startup --corner tt --samples 10

# start-up transient with cal_sar in d_cosim: final code and stage currents
cal: cosim
	$(SIM) startup --corner tt --samples 0

# power-up order and reset cases, whose results are kept in doc/power_up.rst; each
# runs on when one before it fails, because a failure is a result here
powerup: cosim
	-$(SIM) startup --corner tt --samples 0 --at vdd33_delay=5e-6
	-$(SIM) startup --corner tt --samples 0 --at vcc_delay=5e-6
	-$(SIM) startup --corner tt --samples 0 --at iref_on=0
	-$(SIM) startup --corner tt --samples 0 --at reset_again=1

# the stage device alone: fT, fmax, MAG, NFmin and beta against current density,
# recorded in doc/device.rst
device:
	python3 -m dband.device --run build/device

# mu and the interstage test with the lines' Q held at 15 or above up to 300 GHz
# (line_q=1 in lines.sp), recorded in doc/rf_chain.rst
lineq: cosim
	for corner in $(CORNERS); do $(SIM) sparam --corner $$corner --at line_q=1 --out build/lineq/$$corner || exit 1; done

# signoff run on every configuration; the pending list and each bench's wall time are
# printed whatever the verdict, and the verdict decides the exit status
test: cosim
	python3 -m pytest -q
	@echo "--- signoff/pending"; cat signoff/pending
	status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
		python3 tools/bench_times.py build/signoff/$$(basename $$config .toml)/spec || status=1; \
	done; \
	exit $$status

layout extract model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean: cosim-clean
	rm -rf build spec
