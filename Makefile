# hortherm build and tests
SHELL := bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c

PDK      ?= sky130A
HD_DIR    = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
HD_LIB    = $(HD_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE  = $(HD_DIR)/spice/sky130_fd_sc_hd.spice
CONFIG    = signoff/hortherm.toml
export HD_LIB

.PHONY: all counter cosim layout layout-png plots check-env main test trimtests looptests holdtests curve oppoint crossings lockrange flow model-linearity counterbench resettest clean stages mismatch

all: counter cosim layout

check-env:
	@test -n "$${PDK_ROOT:-}" || { echo "error: PDK_ROOT is not set (the sky130A kit's parent folder)" >&2; exit 1; }
	@test -d "$(HD_DIR)" || { echo "error: no sky130_fd_sc_hd under $(PDK_ROOT)/$(PDK)" >&2; exit 1; }
	@for t in yosys ngspice iverilog magic tclsh python3 signoff; do \
	  command -v $$t >/dev/null || { echo "error: $$t is not on PATH" >&2; exit 1; }; done

counter: check-env build/ht_counter.spice

# the gate netlist at transistor level, and ht_counter_load: the cells that it hangs on clk_ring
build/ht_counter.spice: rtl/ht_counter.sv rtl/ht_clkgate.sv syn/ht_counter.tcl syn/netlist.py
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/ht_counter.yosys.log -c syn/ht_counter.tcl
	python3 syn/netlist.py build/ht_counter.json ht_counter $(HD_SPICE) $@ clk_ring build/ht_counter_load.spice

# the gate netlist (build/ht_counter.v) on the kit's functional Verilog models at zero delay, compiled
# for ngspice's d_cosim (benches/cosim/ht_counter_cosim.sp); the wrapper sets the timescale
HD_VERILOG = $(HD_DIR)/verilog
cosim: counter build/ht_counter_cosim.vvp

build/ht_counter_cosim.vvp: benches/cosim/ht_counter_cosim.sv build/ht_counter.spice
	iverilog -g2012 -DFUNCTIONAL -s ht_counter_cosim -o $@ \
	  benches/cosim/ht_counter_cosim.sv build/ht_counter.v $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v

# ht_ring's layout: layout/ht_ring.tcl in Magic, batch, from the kit's device generators
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
layout: check-env build/ht_ring.gds

build/ht_ring.gds: layout/ht_ring.tcl
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ht_ring.tcl > build/ht_ring.magic.log 2>&1 || { tail -20 build/ht_ring.magic.log; exit 1; }
	grep -a '^ht_ring:' build/ht_ring.magic.log
	test -s $@

# doc/ht_ring_layout.png from the GDS (KLayout's Python module)
layout-png: build/ht_ring.gds
	$${PYTHON_EXE:-python3} tools/layout_png.py build/ht_ring.gds doc/ht_ring_layout.png

# the datasheet's curves (doc/*.png) from a `make test` run's logs and `make lockrange`'s record (LOCKRANGE=-
# leaves that figure as it is);
# installs Debian's matplotlib for the system Python when it is missing
RUN ?= build/signoff/hortherm/spec
LOCKRANGE ?= build/lockrange/spec/lockrange/tt/lockrange.csv
plots:
	/usr/bin/python3 -c 'import matplotlib' 2>/dev/null || \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends python3-matplotlib
	/usr/bin/python3 tools/plots.py $(RUN) $(LOCKRANGE) doc

# the nominal curve (typical corner, -55..140 C), committed: model/nominal_curve.csv
curve: counter
	CURVE_JOBS=$$(nproc) signoff sim $(CONFIG) curve --corner tt
	cp build/signoff/hortherm.sim.curve/spec/curve/tt/nominal_curve.csv model/nominal_curve.csv

# crossings (outside CI): the MOS corners against the passives, and ff at 1.62 V, for doc/crossings.md
CROSSINGS = tt_rchi tt_rclo ss_rchi ss_rclo ff_rchi ff_rclo sf_rchi sf_rclo fs_rchi fs_rclo sf fs ff_1v62
# the cold crossings of the passives against the transistors, for the loop and the core's hold
CROSSINGS_COLD = ss_rclo_1v98 ff_rchi_cold
# the table is written even when runs fail (it lists them), and the target then fails with them
crossings: counter layout
	rc=0
	signoff sim benches/crossings/crossings.toml trim tempsweep supply loop --corner $$(echo $(CROSSINGS) | tr ' ' ,) \
	  --samples 0 -j $$(nproc) --out build/crossings || rc=$$?
	signoff sim benches/crossings/crossings.toml loop corehold --corner $$(echo $(CROSSINGS_COLD) | tr ' ' ,) \
	  --samples 0 -j $$(nproc) --out build/crossings_cold || rc=$$?
	python3 tools/crossings_table.py build/crossings build/crossings_cold > doc/crossings.md
	exit $$rc

# thirty mismatch parts of another draw than CI's (outside CI), read over 0..100 C, into doc/mismatch.md;
# the table is written even when runs fail, and the target then fails with them
mismatch: counter layout
	rc=0
	signoff sim $(CONFIG) tempsweep --corner tt --samples 30 --seed 2 -j $$(nproc) --out build/mismatch || rc=$$?
	python3 tools/mismatch_table.py build/mismatch \
	  "\`make mismatch\` (signoff sim, corner tt, 30 samples, seed 2) at commit $$(git rev-parse --short HEAD), $$(date -u +%F)" > doc/mismatch.md
	exit $$rc

# ripple shift against detuning around 4, 5 and 6 times the ripple (outside CI), into doc/lockrange.md
lockrange: counter layout
	LOCKRANGE_JOBS=$${LOCKRANGE_JOBS:-2} signoff sim $(CONFIG) lockrange --corner tt --samples 0 --out build/lockrange
	python3 tools/lockrange_table.py build/lockrange/spec/lockrange/tt \
	  "\`make lockrange\` (signoff sim, corner tt) at commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)" > doc/lockrange.md

# the per-stage record (outside CI, about 40 CPU-minutes): the stages bench on the tt part and the
# CI's ten samples, then each device group's share of the slope's spread, into build/stages/record.md
stages: counter layout
	signoff sim $(CONFIG) stages --corner tt --samples 0 --out build/stages/tt
	signoff sim $(CONFIG) stages --corner tt --samples 10 --seed 1 -j $$(nproc) --out build/stages/samples
	python3 tools/stages_table.py build/stages/tt build/stages/samples \
	  "\`make stages\` at commit $$(git rev-parse --short HEAD), $$(date -u +%F)" > build/stages/record.md
	python3 tools/mismatch_groups.py build/stages/samples build/stages/groups $$(nproc) | tee -a build/stages/record.md
	echo "stages: record in build/stages/record.md"

# the counter through the kit's stock OpenROAD flow to a routed block in build/flow (flow/run.sh)
flow: check-env
	bash flow/run.sh $$(nproc)

# the model's f over codes 0..127 (outside CI): the model bench at tt, ss, ff (PARAMS kept in build/),
# then the code sweep at each corner's PARAMS, into doc/model_linearity.md
MODEL_CORNERS = tt ss ff
model-linearity: check-env layout
	for c in $(MODEL_CORNERS); do
	  signoff sim $(CONFIG) model --corner $$c --samples 0 --out build/model_$$c
	done
	{ echo "# Model linearity over the trim code"
	  echo
	  echo "The real-number model's frequency at 27 C and each corner's supply over codes 0..127 (\`make model-linearity\`),"
	  echo "from the PARAMS of a model bench run at each corner; $$(date -u +%F), commit $$(git rev-parse --short HEAD)."
	  echo
	  python3 model/linearity.py build $(MODEL_CORNERS); } > doc/model_linearity.md
	cat doc/model_linearity.md

clean:
	rm -rf build

# the trim procedure's tests: known count sequences from tests/cases/trim through a fake tester
trimtests:
	tclsh tests/trim/trim.test

# the loop margin's tests: loops whose return ratio is known in closed form, through the loop
# bench's own double injection
looptests:
	tclsh tests/loop/margin.test

# the frequency slices' tests: clocks of known frequency through the core hold bench's own reading
holdtests:
	tclsh tests/hold/slices.test

# the README's test command: the trim, loop and slice tests, every configuration in signoff/, whole, then the
# pending list
test: counter cosim layout
	rc=0
	tclsh tests/trim/trim.test || rc=1
	tclsh tests/loop/margin.test || rc=1
	tclsh tests/hold/slices.test || rc=1
	for c in signoff/*.toml; do
	  case "$$c" in *.limits.toml) continue ;; esac
	  signoff run "$$c" || rc=1
	done
	echo "== signoff/pending (every figure not yet met, and what is not built yet)"
	cat signoff/pending
	exit $$rc

# the README's main job: the trim search at 27 C, then one k = 7 conversion at the trimmed code,
# the counter co-simulated; the bench's log is shown as it grows
MAIN_OUT = build/main
main: counter cosim layout
	rm -rf $(MAIN_OUT)
	signoff sim $(CONFIG) main --corner tt --samples 0 --out $(MAIN_OUT) > build/main.signoff.log 2>&1 &
	pid=$$!
	log=$(MAIN_OUT)/spec/main/tt/command.log
	echo "main: signoff sim running (pid $$pid); its log, $$log:"
	while [ ! -f $$log ] && kill -0 $$pid 2>/dev/null; do sleep 1; done
	if [ -f $$log ]; then tail --pid=$$pid -n +1 -f $$log; fi
	rc=0; wait $$pid || rc=$$?
	cat build/main.signoff.log
	exit $$rc

# operating points (finding DR2, SR15): ss and sf at -40 C, 1.57 V, and ss (passives high) and sf at
# 125 C, 1.62 V, into doc/oppoint_*.txt
oppoint: counter
	signoff sim $(CONFIG) oppoint --corner ss --at vdd=1.57 --samples 0 --schematic --out build/oppoint/ss_cold
	python3 benches/oppoint_post.py build/oppoint/ss_cold/spec/oppoint > doc/oppoint_ss_1v57.txt
	signoff sim benches/crossings/crossings.toml oppoint --corner sf --at vdd=1.57 --at temp=-40 --samples 0 --schematic --out build/oppoint/sf_cold
	python3 benches/oppoint_post.py build/oppoint/sf_cold/spec/oppoint > doc/oppoint_sf_1v57.txt
	for c in ss_rchi sf; do
	  signoff sim benches/crossings/crossings.toml oppoint --corner $$c --at vdd=1.62 --at temp=125 --samples 0 --schematic --out build/oppoint/$${c}_hot
	  python3 benches/oppoint_post.py build/oppoint/$${c}_hot/spec/oppoint > doc/oppoint_$${c}_125c_1v62.txt
	done

# the counter's self-checking bench around the real-number model (tests/counter), and its reset test
# on the RTL and on the gate netlist (tests/reset); signoff runs both as command benches
.PHONY: counterbench resettest
counterbench:
	tests/counter/run.sh

resettest: counter
	tests/reset/run.sh
