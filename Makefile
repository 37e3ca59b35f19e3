KIT_CELLS = sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__clkbuf_1
RTL = rtl/logmap_cosim.sv rtl/logmap_sequencer.sv

.PHONY: all build convert test unit sequencer signoff dc-check clean

all: convert

build: build/logmap_cosim.vvp build/kit_cells.spice

build/logmap_cosim.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

build/kit_cells.spice: scripts/kit_cells.py
	@mkdir -p build
	python3 scripts/kit_cells.py $@ $(KIT_CELLS)

# signoff sim exits 1 while a row is open; the figures are what this target is for
convert: build
	signoff sim signoff/logmap.toml convert --corner typical | tee build/convert.txt
	@grep -q "fit_error_lsb=" build/convert.txt || { echo "make: convert printed no codes" >&2; exit 1; }

dc-check:
	python3 scripts/ratio_dc.py

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

sequencer: build
	bash tests/sequencer/run.sh

signoff: build
	signoff run signoff/logmap.toml

test: build unit sequencer signoff
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
