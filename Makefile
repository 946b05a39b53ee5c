# tonic-dband: daily targets

CONFIG := signoff/tonic_dband.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)
CORNERS := tt slow_cold fast_hot

include rtl/cosim.mk

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE := signoff/core.toml

.PHONY: all typ corners cal powerup test gds layout extract model datasheet clean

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

# lna_core's GDS: sizes from circuits/, the kit's PCells, the Magic build, then EXTBlock on Magic's rppd
gds:
	mkdir -p build/layout
	python3 layout/sizes.py circuits build/layout/sizes.tcl
	klayout -zz -r layout/pcells.py -rd out=build/layout -rd sizes=build/layout/sizes.tcl
	cd build/layout && rm -f *.mag lna_core.gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl </dev/null >magic.log 2>&1
	test -s build/layout/lna_core.gds
	klayout -zz -r layout/extblock.py -rd gds=build/layout/lna_core.gds

# the GDS, then DRC and LVS through signoff
layout: gds
	signoff run $(CORE) --only drc,lvs

# extracted lna_core (capacitance only) in build/extracted/
extract:
	signoff extract $(CORE) lna_core

# the layout picture in doc/, from a built layout
doc/lna_core.png: build/layout/lna_core.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@

model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean: cosim-clean
	rm -rf build spec
