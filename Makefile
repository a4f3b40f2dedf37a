PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim layout lint unit step signoff test crossings sizes phase powerup-slow vth clean
.DELETE_ON_ERROR:

all: cosim

# SEQUENCER FOR D_COSIM
cosim: build/cosim/dr_seq_cosim.vvp

build/cosim/dr_seq_cosim.vvp: benches/cosim/dr_seq_cosim.sv rtl/dr_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# DRAWN BLOCKS
layout: build/gds/dr_od.gds build/gds/dr_bias.gds

# Magic exits 0 after a script error, so the rule checks for the GDS itself
build/gds/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) $< < /dev/null > build/gds/$*.log 2>&1
	test -s $@

lint:
	verilator --lint-only -Wall rtl/dr_seq.sv

unit:
	$(PYTHON) -m pytest -q tests

# MAIN JOB: the wake step at one corner, enabled against disabled, and its picture
step: cosim layout
	signoff sim signoff/dipless_rail.toml step --corner $(CORNER) --samples 0 --out build/step/$(CORNER)
	$(PYTHON) doc/plot_step.py $(CORNER)=build/step/$(CORNER)/spec/step/$(CORNER)/step_waves.txt \
	  -o build/step/step_$(CORNER).png
	@echo "figures: build/step/$(CORNER)/spec/step/$(CORNER)/run.log; picture: build/step/step_$(CORNER).png"

# SIGN-OFF: every configuration, whole; the pending list is printed whatever the verdict
# The configurations run side by side, because the drawn blocks' own checks are short and would
# otherwise wait for the macro's. Each one's output is printed whole once all have ended, and a
# configuration that leaves no exit status fails.
signoff: cosim layout
	@mkdir -p build/signoff_runs; rm -f build/signoff_runs/*; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/signoff_runs/$$name.log 2>&1; echo $$? > build/signoff_runs/$$name.rc ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/signoff_runs/$$name.log; \
	  test "$$(cat build/signoff_runs/$$name.rc 2>/dev/null)" = 0 || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

test: lint unit signoff

# CROSSINGS: each block's shortest bench at the corners that the signed-off ones miss; outside CI,
# with failures kept in the logs (make -j4 crossings)
CROSSING_CORNERS := ss_cold_highvdd ff_hot_lowvdd ss_rc_low ff_rc_high
CROSSING_BENCHES := od_block ud_block step_block cmp_block stab
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench)@$(corner).log))

crossings: $(CROSSING_RUNS)
	@grep -h "^[a-z_]* [a-z_]*:" $^ || true

build/crossings/%.log: cosim
	mkdir -p $(@D)
	-signoff sim signoff/crossings/crossings.toml $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) \
	  --samples 0 --out build/crossings/$* > $@ 2>&1

# STEP SIZES: the model's table against the transistor step bench at 5 and 10 mA at each corner;
# outside CI, with failures kept in the logs (make -j4 sizes)
SIZE_CORNERS := tt ss_cold ss_hot ff_hot
STEP_SIZES := 5m 10m
SIZE_RUNS := $(foreach corner,$(SIZE_CORNERS),build/sizes/model_$(corner).log \
  $(foreach size,$(STEP_SIZES),build/sizes/step_$(size)@$(corner).log))

sizes: $(SIZE_RUNS)
	$(PYTHON) -m model.sizes build/sizes

build/sizes/model_%.log: cosim layout
	mkdir -p $(@D)
	-signoff sim signoff/dipless_rail.toml model --corner $* --out build/sizes/model/$* > $@ 2>&1

build/sizes/step_%.log: cosim layout
	mkdir -p $(@D)
	-signoff sim signoff/dipless_rail.toml step --corner $(word 2,$(subst @, ,$*)) --samples 0 \
	  --at istep=$(word 1,$(subst @, ,$*)) --out build/sizes/step_$(word 1,$(subst @, ,$*))/$(word 2,$(subst @, ,$*)) > $@ 2>&1

# LAUNCH PHASE: the test mode at tt with the step delayed by eight phases of the 2 ns clock;
# outside CI, about 30 minutes a run (make -j4 phase)
PHASES := 0 0.25 0.5 0.75 1 1.25 1.5 1.75
PHASE_RUNS := $(foreach phase,$(PHASES),build/phase/$(phase).log)

phase: $(PHASE_RUNS)
	@for phase in $(PHASES); do echo "launch $$phase ns: $$(grep '^testmode' build/phase/$$phase.log || tail -1 build/phase/$$phase.log)"; done

build/phase/%.log: cosim layout
	mkdir -p $(@D)
	-signoff sim signoff/dipless_rail.toml testmode --corner tt --samples 0 \
	  --at launch_phase=$*n --out build/phase/$* > $@ 2>&1

# SLOW POWER-UP: the power-up bench with 100 us ramps at each corner; outside CI, with failures kept
# in the logs (make -j4 powerup-slow)
POWERUP_RUNS := $(foreach corner,$(SIZE_CORNERS),build/powerup_slow/$(corner).log)

powerup-slow: $(POWERUP_RUNS)
	@grep -h "^powerup\|^row" $^ || true

build/powerup_slow/%.log: cosim layout
	mkdir -p $(@D)
	-signoff sim signoff/dipless_rail.toml powerup --corner $* --at ramp=100u --out build/powerup_slow/$* > $@ 2>&1

# THRESHOLD MARGIN: the test mode at ss_cold with VTH moved by 4 mV either way; outside CI
# (make -j2 vth)
VTH_OFFSETS := -4m 4m
VTH_RUNS := $(foreach offset,$(VTH_OFFSETS),build/vth/$(offset).log)

vth: $(VTH_RUNS)
	@for offset in $(VTH_OFFSETS); do echo "VTH $$offset: $$(grep '^testmode' build/vth/$$offset.log || tail -1 build/vth/$$offset.log)"; done

build/vth/%.log: cosim layout
	mkdir -p $(@D)
	-signoff sim signoff/dipless_rail.toml testmode --corner ss_cold --samples 0 \
	  --at vth_offset=$* --out build/vth/$* > $@ 2>&1

clean:
	rm -rf build
