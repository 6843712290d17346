CELLS := ramp_source ramp_string ramp_buffer_p ramp_buffer_n column
XSCHEMRC := xschem/xschemrc
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all netlists rtl clean

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem, so make one first
build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/spice $<
	@test -s $@

rtl: build/rtl/mrss_cosim.vvp

build/rtl/mrss_cosim.vvp: rtl/mrss_control.sv tb/mrss_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

clean:
	rm -rf build

.PHONY: test unit signoff line

unit:
	python3 -m pytest -q tests

# every configuration in signoff/, the locked limits files aside, side by side, since the
# channel bench of the full configuration is the longest single job; each log is printed whole
# when all have ended, and a configuration that wrote no exit status fails
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))
signoff: all
	@mkdir -p build/logs
	@rm -f $(CONFIGS:%=build/logs/signoff-%.rc)
	@for name in $(CONFIGS); do \
	  (signoff run signoff/$$name.toml > build/logs/signoff-$$name.log 2>&1; \
	   echo $$? > build/logs/signoff-$$name.rc) & \
	done; wait
	@status=0; for name in $(CONFIGS); do \
	  cat build/logs/signoff-$$name.log; \
	  test "$$(cat build/logs/signoff-$$name.rc 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

test: all unit signoff

# one channel run at tt, about 25 minutes on one core
line: all
	signoff sim signoff/oloramp.toml channel --corner tt --out build/line
	@grep '^code_line1_' build/line/spec/channel/tt/post.log

# the same line on the real-number model, for any levels in LSB below reset (LEVELS="4.5 513.75");
# its parameters come from one model bench run at tt, kept in build/line-model
LEVELS ?= 4.5 511.25 512.75 513.75 1015.5 513.0 514.5
MODEL_PARAMETERS := build/line-model/spec/model/tt/model_parameters.txt
.PHONY: line-model
line-model: $(MODEL_PARAMETERS)
	python3 benches/model.py --parameters $(MODEL_PARAMETERS) $(LEVELS)

$(MODEL_PARAMETERS): netlists layout rtl
	signoff sim signoff/oloramp.toml model --corner tt --out build/line-model
	@test -s $@

# residual offset at the slow corners, 30 samples each, outside CI (doc/crossings.rst); both
# corners run even when the first misses
.PHONY: offset-corners
offset-corners: all
	@status=0; for corner in ss_hot ss_cold; do \
	  signoff sim signoff/oloramp.toml offset --corner $$corner --samples 30 --out build/offset-$$corner || status=1; \
	done; exit $$status

# the channel bench at half its largest step (1 ns) and a tenth of its Newton tolerance (1e-5),
# at ff_hot and at ff_hot with 1.62 V, outside CI; about 50 minutes a corner
.PHONY: half-step
half-step: all
	@mkdir -p build/half_step
	sed -e 's/^\.param max_step=2n$$/.param max_step=1n/' -e 's/^\.option reltol=1e-4$$/.option reltol=1e-5/' \
	  -e 's|\.\./spice/|../../spice/|' benches/channel.sp > build/half_step/channel.sp
	@test "$$(grep -c -e '^\.param max_step=1n$$' -e '^\.option reltol=1e-5$$' build/half_step/channel.sp)" = 2
	signoff sim benches/half_step.toml channel --corner ff_hot,ff_hot_low_supply --out build/half-step

# block benches at the crossings of the operating ranges, outside CI
.PHONY: crossings
crossings: all
	signoff sim benches/crossings.toml stability startup trim comparator boundary \
	  --corner ss_cold_passives_low,ff_hot_low_supply,ff_hot_passives_high --out build/crossings

include layout/layout.mk
