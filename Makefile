# pulvid build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))

.PHONY: all xschem core seq layout picture test unit signoff core-rules rules crossings modes glitch ramp failsafe flow plots midcode300 pdtemp noise clean
all: xschem core seq layout

# netlist each leaf schematic
# xschem exits 1 with no netlist when HOME has no .xschem, so it gets a HOME of its own.
xschem: $(CELLS:%=build/xschem/%.spice)
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

# check the committed core netlist against its writer
core: build/core/pulvid_core.spice
build/core/pulvid_core.spice: spice/gen_pulvid_core.py spice/pulvid_core.spice
	@mkdir -p build/core
	$(PYTHON) spice/gen_pulvid_core.py $@
	@cmp -s $@ spice/pulvid_core.spice || { echo "spice/pulvid_core.spice differs from its writer's output"; exit 1; }

# draw the core in Magic, add EXTBlock over its resistors and picture it
# Magic waits at its prompt after a failed script, so it reads no terminal and the GDS must be new.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/pulvid_core.gds
build/layout/pulvid_core.gds: layout/pulvid_core.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f build/layout/pulvid_core_magic.gds build/layout/pulvid_core_units.txt $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pulvid_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/pulvid_core_magic.gds || { tail -20 build/layout/magic.log; echo "magic wrote no GDS"; exit 1; }
	@test -n "$$PYTHON_EXE" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$$PYTHON_EXE layout/extblock.py build/layout/pulvid_core_magic.gds $@

# picture of the core for the documents
picture: build/layout/pulvid_core.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=build/layout/pulvid_core.gds -rd png=doc/pulvid_core.png

# synthesise the sequencer onto kit cells and check its SPICE port order
seq: build/seq/pulvid_seq.spice
build/seq/pulvid_seq.spice: STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
build/seq/pulvid_seq.spice: rtl/pulvid_seq.sv scripts/synth_seq.tcl scripts/synth_seq.py
	@mkdir -p build/seq
	$(PYTHON) scripts/synth_seq.py boxes $(STDCELL)/spice/sg13g2_stdcell.spice \
	  $(STDCELL)/verilog/sg13g2_stdcell.v build/seq/sg13g2_boxes.v
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl
	$(PYTHON) scripts/synth_seq.py check build/seq/pulvid_seq.spice.new build/seq/pulvid_seq.v \
	  $(STDCELL)/spice/sg13g2_stdcell.spice 40
	mv build/seq/pulvid_seq.spice.new $@

# measurement tests, the drawn core's own rule and gradient figures, then the whole sign-off of every configuration
test: all unit core-rules signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

# The configurations run side by side, so that the core's DRC and extraction overlap the macro's simulations.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	@mkdir -p build/logs; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# LU.b and wide-line spacing of the drawn core, and the INL that a linear gradient gives with its placement
core-rules: layout
	@test -n "$$PYTHON_EXE" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$$PYTHON_EXE scripts/rule_check.py build/layout/pulvid_core.gds pulvid_core
	$(PYTHON) scripts/gradient_inl.py build/layout/pulvid_core_units.txt

# each block's shortest bench and the macro's settle, wake and linearity at the crossings, outside CI
CROSSINGS := fast_cold,fast_hot_low,slow_hot_bcs,sf_cold,sf_hot,fs_cold,fs_hot,typical_bcs,typical_wcs
CROSSINGS_JOBS ?= 6
crossings: all
	$(PYTHON) scripts/crossings.py signoff/crossings/crossings.toml doc/crossings.rst --jobs $(CROSSINGS_JOBS) \
	  --title "Runs at the crossings" \
	  --intro "Each block's shortest bench and the macro's settle, wake and linearity benches, run once at the crossings of the specification's ranges by make crossings, nominal devices, schematic blocks with the extracted core." \
	  --runs lshift:$(CROSSINGS),shifter_sf,shifter_ss lshift_failsafe:$(CROSSINGS),shifter_sf,shifter_ss \
	  lshift_down:$(CROSSINGS) decode:$(CROSSINGS) decode_gap:$(CROSSINGS) core:$(CROSSINGS) \
	  startup:$(CROSSINGS) bias_headroom:$(CROSSINGS) buffer_dc:$(CROSSINGS) buffer_settle:$(CROSSINGS) stability:$(CROSSINGS) seq:$(CROSSINGS) \
	  settle:$(CROSSINGS) wake:$(CROSSINGS) linearity:$(CROSSINGS)

# the mode changes at every corner, outside CI
CORNERS := typical,slow_cold,slow_hot,fast_hot
MODES_JOBS ?= 6
modes: all
	$(PYTHON) scripts/crossings.py signoff/crossings/modes.toml doc/modes.rst --jobs $(MODES_JOBS) \
	  --title "Mode changes at every corner" \
	  --intro "The supplies benches at the four corners, the wake-up at four clock phases against the release of PD at slow_cold, code changes in the count, a power-down pulse while active and CLK stopped after READY through a BGOOD dip at slow_cold, and the bias-good trips with the error at code 200 against AVDD at DC, run by make modes, nominal devices, schematic blocks with the extracted core. modes_fall is the fall of AVDD from its corner's supply to 1.2 V in 1 us while READY is high, and ready_worst_error_lsb is the error that it leaves. CI runs each supplies bench at its worst corner only." \
	  --runs supplies_modes:$(CORNERS) modes_fall:typical@avdd_fall=2.1 modes_fall:slow_cold,slow_hot@avdd_fall=1.8 \
	  modes_fall:fast_hot@avdd_fall=2.4 modes_codes:slow_cold modes_pulse:slow_cold supplies_clock:slow_cold ready_dc:$(CORNERS) \
	  supplies_ramp:$(CORNERS) supplies_dvdd_absent:$(CORNERS) wake:slow_cold@clk_phase=0 wake:slow_cold@clk_phase=62.5n \
	  wake:slow_cold@clk_phase=125n wake:slow_cold@clk_phase=187.5n

# the code-step glitch bench at every corner, outside CI, which runs it at its worst corner
glitch: all
	$(PYTHON) scripts/crossings.py signoff/pulvid.toml doc/glitch.rst --jobs 8 \
	  --title "Code-step glitch at every corner" \
	  --intro "The glitch bench at the four corners, run by make glitch, nominal devices, schematic blocks with the extracted core: single-code steps both ways across each of the 15 row boundaries, in three parts of five boundaries (part=1 to part=3). glitch_lsb is VOUT's largest excursion against the step's direction, impulse_nvs its largest area, hold_min_ns and hold_max_ns the range of the holds from the code edge, injection_lsb the largest step of VOUT as the switch opens and droop_lsb its largest drift through a hold. CI runs the bench at fast_hot, its worst corner." \
	  --runs glitch:$(CORNERS)@part=1 glitch:$(CORNERS)@part=2 glitch:$(CORNERS)@part=3

# the setpoint ramped by stepping D, for the datasheet, outside CI
ramp: all
	$(PYTHON) scripts/crossings.py signoff/pulvid.toml doc/ramp.rst --jobs 4 \
	  --title "Setpoint ramped by stepping D" \
	  --intro "The analog section without the sequencer, run by make ramp at the four corners, nominal devices, schematic blocks with the extracted core: D steps up one code every 250 ns from 120 to 136, rests 1 us, and steps down one code every 500 ns to 120. fast_closed_after_us is the time from the first step of the 250 ns ramp to the switch closing again, fast_end_error_lsb VOUT's error at code 136 1.24 us after the last of those steps, and slow_128_error_lsb and slow_121_error_lsb VOUT's error 10 ns before the next step of the 500 ns ramp." \
	  --runs ramp:$(CORNERS)

# the fail-safe shifters on a 1 ms AVDD ramp and on a loss of DVDD, with mismatch, outside CI
FAILSAFE_CORNERS := typical,slow_cold,slow_hot,fast_hot,sf_hot,fs_hot
failsafe: all
	$(PYTHON) scripts/crossings.py signoff/crossings/crossings.toml doc/failsafe.rst --jobs 1 --samples 5 \
	  --title "Fail-safe shifters on a slow ramp and a loss of DVDD" \
	  --intro "The PD and SWEN shifter (pulvid_lshift_fs) alone, with pulvid_inv loads and IN held low through 1.2 kohm, run by make failsafe with five mismatch samples at each corner. lshift_failsafe_dc sweeps AVDD from 0 V to the corner's supply at DC with DVDD at 0 V, and then runs 2 ms from the operating point there. lshift_failsafe_slow ramps AVDD to the corner's supply in 1 ms with DVDD at 0 V. lshift_failsafe_loss starts active (DVDD and IN high) and takes DVDD and IN to 0 V in 1 us at 10 us, and safe_us is the time from the start of that fall to OUT falling through half of AVDD." \
	  --runs lshift_failsafe_dc:$(FAILSAFE_CORNERS) lshift_failsafe_slow:$(FAILSAFE_CORNERS) lshift_failsafe_loss:$(FAILSAFE_CORNERS)

# the sequencer through the OpenROAD flow, with its slacks and routing violations, outside CI
flow:
	scripts/flow.sh build/flow

# measure LU.b and the wide-line spacing of a drawn layout
rules:
	@test -n "$(GDS)" -a -n "$(CELL)" || { echo "usage: make rules GDS=layout.gds CELL=topcell"; exit 1; }
	@test -n "$$PYTHON_EXE" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$$PYTHON_EXE scripts/rule_check.py $(GDS) $(CELL)

# datasheet plots of a whole run, outside CI, with Debian's python3-matplotlib
RUN ?= build/signoff/pulvid
PLOT_PYTHON ?= /usr/bin/python3
plots:
	$(PLOT_PYTHON) scripts/datasheet_plots.py $(RUN) doc/plots --pdtemp doc/sweeps/pdtemp.csv $(if $(RAMP),--ramp $(RAMP))

# longer sweeps outside CI, each into a new run folder, since signoff empties its --out folder
STAMP := $(shell date +%Y%m%d-%H%M%S)
MIDCODE_JOBS ?= 3
midcode300: all
	$(PYTHON) scripts/sweeps.py midcode --samples 300 --jobs $(MIDCODE_JOBS) \
	  --out build/sweeps/midcode300-$(STAMP) --summary doc/sweeps/midcode300.rst

pdtemp: all
	$(PYTHON) scripts/sweeps.py pdtemp --corners typical,fast_hot --temps=-40,27,85,125 --vdd 3.6 --jobs 2 \
	  --out build/sweeps/pdtemp-$(STAMP) --summary doc/sweeps/pdtemp.rst --csv doc/sweeps/pdtemp.csv

noise: all
	$(PYTHON) scripts/sweeps.py noise --out build/sweeps/noise-$(STAMP) --summary doc/sweeps/noise.rst

clean:
	rm -rf build
