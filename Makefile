# cue-well: the search's Verilator model for d_cosim, the closed loop at typical, and what CI calls.
#   make        build/search_cosim.so from rtl/ with ngspice's vlnggen (Verilator, then g++ -fpic)
#   make run    the closed loop at tt, 25 C: settled code and the 32-code leakage sweep (bench leak_search);
#               builds the search and the drawn cells first
#   make test   the drawn cells, the pytest suite, then every sign-off check (the IP, then each drawn cell)
#   make layout the drawn cells, from scratch: build/layout/{mirror,comparator,sense_array,dac,buffer}.gds (Magic)
#   make model  the Verilog-A model, model/cuewell.va, compiled by OpenVAF to build/cuewell.osdi
#   make plots  the datasheet's plots: runs its benches through signoff sim, writes doc/img/*.png (not CI)
#   make records the records made with the Verilog-A model (build/cuewell.osdi): doc/records/ (not CI)

RTL      := rtl/search.sv rtl/search_cosim.sv
COSIM    := build/search_cosim.so
VLNGGEN  := build/cosim
SIGNOFF  := signoff/cuewell.toml
MODEL    := build/cuewell.osdi
CELLS_SIGNOFF := signoff/mirror.toml signoff/comparator.toml signoff/sense_array.toml signoff/dac.toml signoff/buffer.toml

.PHONY: all run test clean layout model plots records

all: $(COSIM)

# vlnggen names its output after a .v source only; for .sv sources it writes ".so" and "_obj_dir"
# in its working folder, so it runs in a folder of its own, from scratch, and the library is moved.
# "--" keeps ngspice from reading Verilator's options as its own.
$(COSIM): $(RTL)
	rm -rf $(VLNGGEN) && mkdir -p $(VLNGGEN)
	cd $(VLNGGEN) && ngspice -- vlnggen -Wall --top-module search_cosim \
		$(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || { tail -n 30 vlnggen.log; exit 1; }
	test -f $(VLNGGEN)/.so || { tail -n 30 $(VLNGGEN)/vlnggen.log; exit 1; }
	mv $(VLNGGEN)/.so $@

# The drawn cells are part of the IP's netlist (signoff simulates their extracted netlists), so run builds them.
run: $(COSIM) layout
	signoff sim $(SIGNOFF) leak_search --corner tt --at temp=25 --out build/signoff/run
	cat build/signoff/run/spec/leak_search/*/command.log

# Every configuration runs, even after one fails; the target fails if any did.
test: $(COSIM) layout model
	python3 -m pytest -q tests
	status=0; for c in $(SIGNOFF) $(CELLS_SIGNOFF); do echo "== signoff run $$c"; signoff run $$c || status=1; done; exit $$status

clean:
	rm -rf $(VLNGGEN) $(COSIM) $(MODEL)

# Drawn cells: one Magic Tcl script a cell (layout/), from the kit's device generators. Each GDS is
# written again from scratch; a script that stops with an error leaves no GDS.
LAYOUT_CELLS := mirror comparator sense_array dac buffer
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))

build/layout/%.gds: layout/%.tcl layout/common.tcl ip/%.sp
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@if grep -q '^Error' build/layout/$*.log || ! test -f $@; then tail -n 20 build/layout/$*.log; rm -f $@; exit 1; fi

# The Verilog-A model (ngspice loads it with pre_osdi). OpenVAF writes nothing on an error.
model: $(MODEL)

$(MODEL): model/cuewell.va
	@mkdir -p build
	rm -f $@
	openvaf $< -o $@

# The datasheet's plots (doc/datasheet.md): doc/plots.py runs the benches it needs through signoff sim
# (two ngspice runs at once, build/plots/) and writes small PNGs into doc/img/. Needs matplotlib. Not CI:
# the PNGs are committed with their generator.
plots: $(COSIM) layout
	python3 doc/plots.py --rerun

# Records too long for CI, made with the Verilog-A model (doc/records/, doc/img/record_*.png): the closed
# loop around the model through a temperature ramp, and the trip code over 200 sampled models.
records: $(COSIM) $(MODEL)
	python3 doc/records.py
