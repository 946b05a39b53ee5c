# tonic-dband: daily targets

CONFIG := signoff/tonic_dband.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)
CORNERS := tt slow_cold fast_hot

include rtl/cosim.mk

.PHONY: all typ corners cal powerup test layout extract model datasheet clean

all: cosim

# S21, S11, noise figure and power at typical, after calibration
typ: cosim
	$(SIM) sparam --corner tt

# the same at every corner, then the start-up transient over the rows' 10 mismatch
# samples, and the mismatch bench over 40 samples at tt and fast_hot with the code
# spread and the worst stage's statistics (recorded in doc/mismatch_results.rst)
MISMATCH_SAMPLES := 40
MISMATCH_OUT := build/signoff/mismatch$(MISMATCH_SAMPLES)
JOBS ?= 3

corners: cosim
	for corner in $(CORNERS); do $(SIM) sparam --corner $$corner || exit 1; done
	$(SIM) startup --corner tt,fast_hot --samples 10 -j $(JOBS) --out build/signoff/startup10
	for corner in tt fast_hot; do python3 -m dband.mismatch build/signoff/startup10/spec/startup/$${corner}_sample_*/run.log || exit 1; done
	$(SIM) mismatch --corner tt,fast_hot --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out $(MISMATCH_OUT)
	for corner in tt fast_hot; do python3 -m dband.mismatch $(MISMATCH_OUT)/spec/mismatch/$${corner}_sample_*/run.log || exit 1; done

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
