# bosun-sram build, benches and design targets

PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDLIB   := $(KIT)/libs.ref/sg13g2_stdcell
PYTHON   ?= python3
CONFIG   := signoff/bosun_sram.toml

MODE   ?= fast
CORNER ?= tt
VDD    ?= 1.2
TEMP   ?= 27
margin_of = $(if $(filter margin,$(1)),1,$(if $(filter fast,$(1)),0,$(error MODE must be fast or margin, not '$(1)')))

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all xschem sequencer flow generated gds sim snm offset sweep-snm crossings patterns foot layout layout-rules column-rules model logic test signoff check clean

all: xschem sequencer generated gds

# leaf schematics
xschem: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem -N $*.spice $*.sch > $(CURDIR)/build/xschem/$*.log 2>&1 || true
	@test -s $@ || { echo "xschem wrote no netlist for $*; see build/xschem/$*.log"; exit 1; }
	@! grep -n "IS MISSING" $@ || { echo "$*: a symbol is missing"; rm -f $@; exit 1; }
	@grep -q "^\.subckt $* " $@ || { echo "$*: no .subckt $* in the netlist"; rm -f $@; exit 1; }

# sequencer logic
# The stock flow places and routes the RTL once (its bench prints the slacks and route
# violations). The routed netlist with its wire capacitance is what the benches simulate.
FLOW_DIR     := build/flow
FLOW_RESULTS := $(FLOW_DIR)/results/ihp-sg13g2/bosun_sequencer/base
FLOW_SOURCES := rtl/bosun_sequencer.sv $(wildcard flow/*) tools/flow_bench.py

sequencer: build/sequencer/bosun_sequencer.spice

flow:
	@mkdir -p build/sequencer
	$(PYTHON) tools/flow_bench.py --out $(FLOW_DIR) > build/sequencer/flow_figures.tmp
	@mv build/sequencer/flow_figures.tmp build/sequencer/flow_figures.txt
	@cat build/sequencer/flow_figures.txt

build/sequencer/flow_figures.txt: $(FLOW_SOURCES)
	@$(MAKE) --no-print-directory flow

build/sequencer/bosun_sequencer.json: build/sequencer/flow_figures.txt
	TMPDIR=/tmp yosys -q -l build/sequencer/yosys.log -p "read_liberty -lib $(STDLIB)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  read_verilog $(FLOW_RESULTS)/6_final.v; hierarchy -top bosun_sequencer; write_json $@"

build/sequencer/bosun_sequencer.spice: build/sequencer/bosun_sequencer.json synth/write_spice.py
	$(PYTHON) synth/write_spice.py $< $(STDLIB)/spice/sg13g2_stdcell.spice $@ \
	  --spef $(FLOW_RESULTS)/6_final.spef --port-order $(FLOW_RESULTS)/1_2_yosys.v \
	  --source "the routed netlist of the ORFS flow ($(FLOW_RESULTS)/6_final.v)"

# the same netlist for Icarus (cell functions from the typical Liberty) and its d_cosim top
sequencer: build/sequencer/bosun_sequencer_cosim.vvp

build/sequencer/bosun_sequencer_cosim.vvp: build/sequencer/bosun_sequencer.spice sim/bosun_sequencer_cosim.sv sim/sg13g2_lgcp_1.v
	TMPDIR=/tmp yosys -q -l build/sequencer/yosys_sim.log -p "read_liberty -ignore_miss_func $(STDLIB)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  read_verilog $(FLOW_RESULTS)/6_final.v; hierarchy -top bosun_sequencer; flatten; opt_clean; write_verilog -noattr build/sequencer/bosun_sequencer_sim.v"
	iverilog -g2012 -o $@ sim/bosun_sequencer_cosim.sv build/sequencer/bosun_sequencer_sim.v sim/sg13g2_lgcp_1.v

# generated sources, committed and rebuilt here for comparison
generated:
	$(PYTHON) tools/write_stimulus.py --out build/stimulus
	$(PYTHON) sim/write_cosim.py --out build/cosim
	$(PYTHON) tools/schematics/sense_path.py --out build/generated
	$(PYTHON) tools/schematics/pregen_blocks.py --out build/generated
	$(PYTHON) tools/write_settle.py --out build/generated

# design targets
# signoff keeps what a post script prints in post.log, so the targets show it after the run.
sim: all
	signoff sim $(CONFIG) march --out build/sim --corner $(CORNER) -j 1 \
	  --at margin=$(call margin_of,$(MODE)) --at vdd=$(VDD) --at temp=$(TEMP)
	@cat build/sim/spec/march/*/post.log

snm: all
	signoff sim $(CONFIG) snm --out build/snm --corner $(CORNER) --samples 0 --at margin=$(call margin_of,$(MODE))
	@cat build/snm/spec/snm/*/post.log

offset: all
	signoff sim $(CONFIG) offset --out build/offset --corner $(CORNER) --samples 30

sweep-snm: all
	$(PYTHON) tools/sweep_snm.py --out results

# outside CI: each block's shortest bench at the crossings of the specification's ranges
crossings: all
	$(PYTHON) tools/crossings.py --out build/crossings --csv results/crossings.csv

# outside CI: the march deck on four random request patterns at the five corners in both modes
patterns: all
	$(PYTHON) tools/write_patterns.py --out patterns
	$(PYTHON) tools/run_patterns.py --out build/patterns --csv results/patterns.csv

# two kit rules measured by our own script: LU.b and the wide-line spacing
layout-rules:
	@test -n "$(GDS)" || { echo "make layout-rules: give the layout as GDS=file.gds"; exit 2; }
	@test -n "$(PYTHON_EXE)" || { echo "make layout-rules: PYTHON_EXE must name the Python with the klayout module"; exit 2; }
	$(PYTHON_EXE) tools/layout_rules.py $(GDS) $(if $(TOP),--top $(TOP))

MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

foot: xschem
	$(MAGIC) layout/test_foot.tcl < /dev/null > build/foot.log 2>&1 || (tail -20 build/foot.log; exit 1)
	@grep -E "^FOOT|^  bosun" build/foot.log
	@grep -q "FOOT DRC CLEAN" build/foot.log
	for pitch in 2.6 2.2 3.2; do signoff run build/foot.toml -D pitch=$$pitch --only drc,lvs || exit 1; done
	signoff run build/foot_pair.toml --only drc,lvs

# column layout: GDS, Magic's extraction and DRC, area, and the picture for the documents
gds:
	@mkdir -p build/layout
	@rm -f build/layout/*.gds
	$(MAGIC) layout/bosun_column.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -E "area:|DRC errors|^wrote|^note" build/layout/magic.log
	@test -s build/layout/bosun_column.gds || { echo "no column GDS; see build/layout/magic.log"; exit 1; }

layout: column-rules
	$(PYTHON_EXE) layout/plot_column.py build/layout/bosun_column.gds doc/column_layout.png

# the kit rules measured by our own script, on the drawn column (make check runs it too)
column-rules: gds
	@$(MAKE) --no-print-directory layout-rules GDS=build/layout/bosun_column.gds TOP=bosun_column

# the sequencer's self-checking bench around the model, and the netlist's reset test
logic: sequencer
	$(PYTHON) tools/logic_bench.py --out build/logic

# the real-number model's parameters, fitted from block runs at one corner, and its access
# time against the access deck on the transistors; the model reads the file with +bosun_params=
MODEL_PARAMS = build/model/$(CORNER)_$(VDD)V_$(TEMP)C.params

model: all
	@rm -rf build/model_sim
	signoff sim $(CONFIG) model --out build/model_sim --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP)
	@mkdir -p build/model
	@found=$$(ls build/model_sim/spec/model/*/bosun_sram_model.params 2>/dev/null | head -1); \
	  test -n "$$found" || { echo "make model: the bench wrote no parameter file; see build/model_sim/spec/model"; exit 1; }; \
	  cp "$$found" $(MODEL_PARAMS)
	@cat $(MODEL_PARAMS)
	@echo "wrote $(MODEL_PARAMS)"

test:
	$(PYTHON) -m pytest -q tests

# The macro's configuration prints as it runs. The others run beside it, into their logs,
# which are printed after it, so that their few minutes add no wall time of their own.
SIGNOFF_MAIN   := signoff/bosun_sram.toml
SIGNOFF_OTHERS := $(filter-out %.limits.toml $(SIGNOFF_MAIN),$(wildcard signoff/*.toml))

signoff: all
	@mkdir -p build/signoff_logs
	@status=0; pids=; \
	for config in $(SIGNOFF_OTHERS); do \
	  signoff run $$config > build/signoff_logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	echo "== signoff run $(SIGNOFF_MAIN)"; signoff run $(SIGNOFF_MAIN) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_OTHERS); do \
	  echo "== signoff run $$config"; cat build/signoff_logs/$$(basename $$config .toml).log; done; \
	exit $$status

check: test column-rules signoff

clean:
	rm -rf build
