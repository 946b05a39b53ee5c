# tonic-dband: daily targets

CONFIG := signoff/tonic_dband.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)
CORNERS := tt slow_cold fast_hot
comma := ,
space := $(subst ,, )

# Python packages of the measurement scripts, in a virtual environment of the
# project's own. Its bin folder goes first on PATH, so the python3 that signoff's
# command benches and make's own lines start is the one with those packages.
VENV := build/venv
SYSTEM_PYTHON := $(shell command -v python3)
export PATH := $(abspath $(VENV))/bin:$(PATH)

include rtl/cosim.mk

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE := signoff/core.toml
CORE_GDS := build/layout/lna_core.gds
CORE_CIRCUITS := $(addprefix circuits/,lna_core.sp lna_stage.sp replica.sp mirror.sp)
BIAS := signoff/bias_path.toml
BIAS_GDS := build/layout/bias_path.gds
BIAS_CIRCUITS := $(addprefix circuits/,bias_path.sp bias_dac.sp comparator.sp level_shifter.sp)
BIAS_NETLIST := build/extracted/bias_path.merged.spice
LAYOUT_TOOLS := layout/draw.tcl layout/sizes.py layout/pcells.py layout/extblock.py

# A recipe that fails half way, such as extblock.py on a fresh GDS, leaves no target
# that looks up to date.
.DELETE_ON_ERROR:

.PHONY: all venv typ corners cal powerup powerup-order powerup-ramp crossed hv device lineq test gds layout extract model compression datasheet clean

all: cosim venv

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# S21, S11, noise figure and power at typical, after calibration
typ: cosim venv gds
	$(SIM) sparam --corner tt

# the differential version at typical, after calibration: Sdd21, Sdd11, Sdd22, noise
# figure, mu of both modes, Scc21 and power
.PHONY: diff
diff: cosim venv gds
	signoff sim signoff/tonic_dband_diff.toml sparam_diff --corner tt

# the same at every corner, then the start-up transient over the rows' 10 mismatch
# samples, the mismatch bench over 40 samples at tt and fast_hot with the code
# spread and the worst stage's statistics (recorded in doc/mismatch_results.rst),
# and the model bench at every corner with its Touchstone files in build/touchstone
EXTRA := signoff/extra/tonic_dband_extra.toml
MISMATCH_SAMPLES := 40
MISMATCH_OUT := build/signoff/mismatch$(MISMATCH_SAMPLES)
JOBS ?= 3

# signoff sim ends with status 1 when a row misses, which is a result here (s21 at
# slow_cold, bias_mismatch in one sample), so make goes on past those lines; the
# mismatch statistics and the Touchstone copies fail when a run left no figures.
corners: cosim venv gds
	-$(SIM) sparam --corner $(subst $(space),$(comma),$(CORNERS)) --out build/corners
	-$(SIM) startup --corner tt,fast_hot --samples 10 -j $(JOBS) --out build/signoff/startup10
	for corner in tt fast_hot; do python3 -m dband.mismatch build/signoff/startup10/spec/startup/$${corner}_sample_*/run.log || exit 1; done
	-signoff sim $(EXTRA) mismatch --corner tt,slow_cold,fast_hot --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out $(MISMATCH_OUT)
	for corner in tt slow_cold fast_hot; do python3 -m dband.mismatch $(MISMATCH_OUT)/spec/mismatch/$${corner}_sample_*/run.log || exit 1; done
	$(SIM) model --corner $(subst $(space),$(comma),$(CORNERS)) --out build/model
	mkdir -p build/touchstone
	for corner in $(CORNERS); do cp build/model/spec/model/$$corner/tonic_dband_$$corner.s2p build/touchstone/ || exit 1; done

# cal_sar's self-checking testbench and its reset test, in Icarus
.PHONY: logic flow
logic: venv
	$(SIM) logic

# cal_sar through the stock OpenROAD flow: routing and DRC violations, slack at slow and fast
flow: venv
	$(SIM) flow

# start-up transient with cal_sar in d_cosim: final code and stage currents
cal: cosim venv gds
	$(SIM) startup --corner tt --samples 0

# power-up order and reset cases at CORNER (tt unless given), whose results are kept in
# doc/power_up.rst; each runs on when one before it fails, because a failure is a result
# here, and each has its own run folder, so two corners can run side by side
CORNER := tt
POWERUP_CASES := vdd33_delay=5e-6 vcc_delay=5e-6 iref_on=0 reset_again=1
powerup: cosim venv gds
	-for case in $(POWERUP_CASES); do \
		$(SIM) startup --corner $(CORNER) --samples 0 --at $$case \
			--out build/powerup/$(CORNER).$${case%%=*}; \
	done

# the power-order bench: VDD33 and IREF late, IREF late, and all rails ramped together
# over 100 us, each against the normal power-up of the same run, at the locked corners,
# judged by the order rows of $(EXTRA); the ramps take about 25 minutes of a core each
powerup-order: cosim venv gds
	-signoff sim $(EXTRA) order --corner tt,slow_cold,fast_hot --samples 0 -j $(JOBS) \
		--out build/powerup_order 2>&1 | tee build/powerup_order.log

# VDD33 ramped over 1 ms with the whole circuit, which takes over two hours of one core
powerup-ramp: cosim venv gds
	-signoff sim $(EXTRA) ramp --corner $(CORNER) --samples 0 --at vdd33_ramp=1e-3 \
		--out build/powerup/$(CORNER).vdd33_ramp

# each block's shortest bench at the crossed corners of $(EXTRA), then the sparam bench
# at typical process at 85 C on each rail setting, and the start-up and loop benches at
# the slow process at 85 C on nominal and low rails, outside CI, with the results kept
# in doc/crossed_corners.rst
CROSSED_CORNERS := slow_cold_high,fast_hot_low,rc_slow_dev_fast_cold,rc_slow_dev_fast_hot,rc_fast_dev_slow_cold,rc_fast_dev_slow_hot,rc_slow_dev_fast_cold_high,fast_cold_high
TYP_HOT_CORNERS := typ_hot,typ_hot_low,typ_hot_high
SLOW_HOT_CORNERS := slow_hot,slow_hot_low
crossed: cosim venv gds
	-signoff sim $(EXTRA) sparam startup ripple loop trip ratio \
		--corner $(CROSSED_CORNERS) --samples 0 -j $(JOBS) --out build/crossed 2>&1 | tee build/crossed.log
	-signoff sim $(EXTRA) sparam --corner $(TYP_HOT_CORNERS) --samples 0 -j $(JOBS) \
		--out build/crossed_typ_hot 2>&1 | tee build/crossed_typ_hot.log
	-signoff sim $(EXTRA) startup loop --corner $(SLOW_HOT_CORNERS) --samples 0 -j $(JOBS) \
		--out build/crossed_slow_hot 2>&1 | tee build/crossed_slow_hot.log

# the differential version's four-port and chain benches at the same crossed corners,
# outside CI, with the results kept in doc/crossed_corners.rst
DIFF_EXTRA := signoff/extra/tonic_dband_diff_extra.toml
.PHONY: crossed-diff
crossed-diff: cosim venv gds
	-signoff sim $(DIFF_EXTRA) sparam_diff chain_diff \
		--corner $(CROSSED_CORNERS) --samples 0 -j $(JOBS) --out build/crossed_diff 2>&1 | tee build/crossed_diff.log

# largest terminal voltages of the hv MOS at fast_hot, recorded in the design notes
hv: cosim venv gds
	signoff sim $(EXTRA) hv --corner fast_hot --out build/hv

# recorded in doc/device.rst
device: venv
	python3 -m dband.device --run build/device

# mu and the interstage test with the lines' Q held at 15 or above up to 300 GHz
# (line_q=1 in lines.sp), recorded in doc/rf_chain.rst
lineq: cosim venv gds
	-$(SIM) sparam --corner $(subst $(space),$(comma),$(CORNERS)) --at line_q=1 --out build/lineq

# signoff run on every configuration, all at once so that the short ones fill the cores
# that the whole circuit's last runs leave idle; each run's output goes to
# build/test/NAME.log and is printed after all have ended, with each bench's wall time.
# The pending list is printed whatever the verdict; a run that ends non-zero or leaves
# no status fails the target.
test: cosim venv gds
	python3 -m pytest -q
	@echo "--- signoff/pending"; cat signoff/pending
	rm -rf build/test; mkdir -p build/test
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "--- signoff run $$config started, output in build/test/$$name.log"; \
		( signoff run $$config >build/test/$$name.log 2>&1; echo $$? >build/test/$$name.status ) & \
	done; \
	wait
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "--- signoff run $$config"; cat build/test/$$name.log; \
		test "$$(cat build/test/$$name.status)" = 0 || status=1; \
		python3 tools/bench_times.py build/signoff/$$name/spec || status=1; \
	done; \
	exit $$status

# Each GDS: sizes from circuits/, the kit's PCells, the Magic build, then EXTBlock on
# Magic's rppd. A GDS is a file target, so every simulating target can depend on it
# without rebuilding it under another run's extraction. bias_path is built in a folder
# of its own, because both Magic runs write their generated cells as .mag files.
# The bias path is simulated from its extraction with the parallel MOS fingers merged
# (layout/fingers.py), which both configurations name, so gds makes that too.
gds: $(CORE_GDS) $(BIAS_GDS) $(BIAS_NETLIST)

$(CORE_GDS): layout/lna_core.tcl $(LAYOUT_TOOLS) $(CORE_CIRCUITS)
	mkdir -p build/layout
	python3 layout/sizes.py circuits build/layout/sizes.tcl
	klayout -zz -r layout/pcells.py -rd out=build/layout -rd sizes=build/layout/sizes.tcl
	cd build/layout && rm -f *.mag lna_core.gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl </dev/null >magic.log 2>&1
	test -s $@
	klayout -zz -r layout/extblock.py -rd gds=$@

$(BIAS_GDS): layout/bias_path.tcl $(LAYOUT_TOOLS) $(BIAS_CIRCUITS)
	mkdir -p build/layout/bias_path
	python3 layout/sizes.py circuits build/layout/bias_path/sizes.tcl bias_path
	klayout -zz -r layout/pcells.py -rd out=build/layout/bias_path -rd sizes=build/layout/bias_path/sizes.tcl -rd cell=bias_path
	cd build/layout/bias_path && rm -f *.mag ../bias_path.gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/bias_path.tcl </dev/null >magic.log 2>&1
	test -s $@
	klayout -zz -r layout/extblock.py -rd gds=$@

$(BIAS_NETLIST): $(BIAS_GDS) layout/fingers.py
	signoff extract signoff/extra/bias_path_layout.toml bias_path
	python3 layout/fingers.py build/extracted/bias_path.spice $@

# the GDS, then DRC and LVS through signoff on both cells; the second runs when the
# first fails, and the verdict decides the exit status
layout: gds
	status=0; for config in $(CORE) $(BIAS); do signoff run $$config --only drc,lvs || status=1; done; exit $$status

# extracted lna_core (capacitance only) in build/extracted/, the bias path's coming with
# gds, then the core bench at tt on it: S21, S11 and S22 in the band and their Touchstone
# file in build/touchstone
extract: venv gds
	signoff extract $(CORE) lna_core
	signoff sim $(CORE) core --corner tt --out build/extract
	mkdir -p build/touchstone
	cp build/extract/spec/core/tt/lna_core_extracted_tt.s2p build/touchstone/

# the layout pictures in doc/, from a built layout
doc/lna_core.png: $(CORE_GDS) layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@

doc/bias_path.png: $(BIAS_GDS) layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@ -rd size=900 -rd height=500

# the model fitted and simulated at typical: S21 against the transistors, the 3 dB
# bandwidth and the input 1 dB compression point (doc/model.rst)
model: cosim venv gds
	$(SIM) model --corner tt

# the transistors' own input 1 dB compression point at 140 GHz and typical, outside
# CI, recorded beside the model's in doc/model.rst
compression: cosim venv gds
	signoff sim $(EXTRA) compression --corner tt --out build/compression

# every plot of doc/datasheet.rst from fresh runs, one folder a run under
# build/datasheet and two runs at a time; it fails while the model's compression plot
# has no bench to draw from
datasheet: cosim venv gds
	python3 tools/datasheet.py --run build/datasheet --doc doc

clean: cosim-clean
	rm -rf build spec
