KIT_CELLS = sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1
RTL = rtl/logmap_cosim.sv rtl/logmap_sequencer.sv
PYTHON_EXE ?= /opt/eda/bin/python3
FLOW_HOME ?= /opt/orfs/flow
comma := ,
export PYTHON_EXE FLOW_HOME

.PHONY: all build layout convert test unit sequencer signoff dc-check crossings offset-200 sweep plots datasheet clean

all: convert

build: build/logmap_cosim.vvp build/kit_cells.spice build/flow/logmap_sequencer.v

layout: build/layout/logmap_core.gds build/layout/bias.gds build/layout/integrator.gds build/layout/level_shift.gds build/layout/cmp_shift.gds

build/layout/%.gds: $(wildcard layout/*.py)
	$(PYTHON_EXE) layout/$*.py

build/logmap_cosim.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

# the power bench reads the routed netlist and its SPEF from build/flow
build/flow/logmap_sequencer.v: rtl/logmap_sequencer.sv $(wildcard flow/*) benches/flow.py
	python3 benches/flow.py --results build/flow

build/kit_cells.spice: scripts/kit_cells.py
	@mkdir -p build
	python3 scripts/kit_cells.py $@ $(KIT_CELLS)

# signoff sim exits 1 while a row is open; the figures are what this target is for
convert: build layout
	signoff sim signoff/logmap.toml convert --corner typical | tee build/convert.txt
	@grep -q "fit_error_lsb=" build/convert.txt || { echo "make: convert printed no codes" >&2; exit 1; }

dc-check:
	python3 scripts/ratio_dc.py

# once, outside CI
crossings: build
	python3 scripts/crossings.py

# once, outside CI; signoff sim exits 1 when a sample misses, and the record keeps it
offset-200: build layout
	-signoff sim signoff/logmap.toml offset --corner slow_cold,fast_hot --samples 200 --out build/offset-200 | tee build/offset-200.txt

# once, outside CI: the transistor sweep and the model bench at the same corners, then the record
SWEEP_CORNERS = typical slow_cold
sweep: build layout
	signoff sim signoff/logmap.toml sweep --corner $(subst $(eval) ,$(comma),$(SWEEP_CORNERS)) --out build/sweep | tee build/sweep.txt
	signoff sim signoff/logmap.toml model --corner $(subst $(eval) ,$(comma),$(SWEEP_CORNERS)) --out build/sweep-model | tee build/sweep-model.txt
	python3 scripts/sweep.py --record build/sweep \
	  $(foreach corner,$(SWEEP_CORNERS),--model $(corner)=build/sweep-model/spec/model/$(corner)/model_sweep.txt) > build/sweep.rst
	cat build/sweep.rst

# from the sign-off run that make test leaves in build/signoff; RUN names it
plots:
	python3 scripts/plots.py build/signoff

datasheet:
	@test -n "$(RUN)" || { echo "make: name the run, as in make datasheet RUN='CI run of commit ...'" >&2; exit 1; }
	python3 scripts/datasheet.py build/signoff "$(RUN)"

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

sequencer: build
	bash tests/sequencer/run.sh

# the two configurations side by side: the drawn core's into a file, printed after the converter's
signoff: build layout
	@mkdir -p build
	signoff run signoff/logmap_core.toml > build/signoff_core.txt 2>&1 & core=$$!; \
	signoff run signoff/logmap.toml; converter=$$?; \
	wait $$core; drawn=$$?; \
	cat build/signoff_core.txt; \
	test $$converter -eq 0 -a $$drawn -eq 0

# the unit tests and the sequencer's testbench take a core each beside the sign-off
test: build layout
	@$(MAKE) --no-print-directory -j 3 unit sequencer signoff
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
