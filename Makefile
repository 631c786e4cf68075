# cue-well: the search's Verilator model for d_cosim, the closed loop at typical, and what CI calls.
#   make        build/search_cosim.so from rtl/ with ngspice's vlnggen (Verilator, then g++ -fpic)
#   make run    the closed loop at tt, 25 C: settled code and the 32-code leakage sweep (bench leak_search)
#   make test   the pytest suite, then every sign-off check

RTL      := rtl/search.sv rtl/search_cosim.sv
COSIM    := build/search_cosim.so
VLNGGEN  := build/cosim
SIGNOFF  := signoff/cuewell.toml

.PHONY: all run test clean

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

run: $(COSIM)
	signoff sim $(SIGNOFF) leak_search --corner tt --at temp=25 --out build/signoff/run
	cat build/signoff/run/spec/leak_search/*/command.log

test: $(COSIM)
	python3 -m pytest -q tests
	signoff run $(SIGNOFF)

clean:
	rm -rf $(VLNGGEN) $(COSIM)
