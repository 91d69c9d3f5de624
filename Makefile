# uwb_rx build

SHELL := /bin/bash
CELLS := lna lna_bias mixint latch dline tmplgen seq
NETLISTS := $(CELLS:%=build/netlists/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LAYOUTS := mixint latch
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem
export PDK := ihp-sg13g2

.PHONY: all setup netlists cosim layout flow layout-plots test signoff check tested signoff-core signoff-receiver link plots clean crossed mismatch contrib noise-contributors model-params ber ranging datasheet-tables accurate amplitude
all: netlists cosim

# Python packages the benches and tests import
setup:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

netlists: $(NETLISTS)

# Netlist one leaf cell, and make its top a real subcircuit
build/netlists/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/netlists $(HOME)/.xschem
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/netlists -N $*.spice $< > build/netlists/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/netlists/$*.log; exit 1; }
	@! grep -H 'IS MISSING' $@ || { echo "$@ lacks a symbol"; rm -f $@; exit 1; }
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no subcircuit $*"; exit 1; }

# Drawn core cells, written as GDS by Magic
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no layout for $*"; tail -20 build/layout/$*.log; exit 1; }

# Pictures of the drawn cells for the documents
layout-plots: layout
	for cell in $(LAYOUTS); do \
	  klayout -zz -r doc/layout_plot.py -rd gds=build/layout/$$cell.gds -rd png=doc/layout_$$cell.png || exit 1; \
	done

# Datasheet plots from the last full signoff run
plots:
	python3 -m uwbrx.plots build/signoff/uwb_rx --out doc

clean:
	rm -rf build

# Controller library for d_cosim
cosim: build/cosim/acq_cosim.so

build/cosim/acq_cosim.so: rtl/acq.sv rtl/acq_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b -- vlnggen --top-module acq_cosim $(CURDIR)/rtl/acq.sv $(CURDIR)/rtl/acq_cosim.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@# vlnggen names the library after a .v source, and a .sv one leaves the name empty
	@test -s build/cosim/.so || { echo "vlnggen built no library"; cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# Controller through the stock OpenROAD flow, then OpenSTA at each kit corner
flow: build/flow/clock_to_output.txt

build/flow/run_time.txt: rtl/acq.sv $(wildcard flow/*)
	flow/run.sh

# Check the clock-to-output that the flow writes beside its run time
build/flow/clock_to_output.txt: build/flow/run_time.txt
	@test -s $@ || { echo "the flow wrote no $@"; exit 1; }

# Tests of the measurements and the controller
test:
	python3 -m pytest -q tests

# Sign off every configuration, then show what is still open
signoff: netlists cosim layout flow
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $$(nproc) || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Unit tests once the cells are built
tested: netlists cosim layout
	$(MAKE) test

# Each configuration's sign-off on its own
signoff-core: netlists cosim layout
	@echo "== signoff run signoff/core.toml"
	signoff run signoff/core.toml -j $$(nproc)

signoff-receiver: netlists cosim layout flow
	@echo "== signoff run signoff/uwb_rx.toml"
	signoff run signoff/uwb_rx.toml -j $$(nproc)

# Everything CI runs. The flow runs beside the builds and the tests, and the two sign-offs run
# side by side, because the receiver's long runs leave cores idle at their end. (With the core's
# sign-off beside the flow instead, the flow took 266 s against 196 s in a CI run.)
check: setup
	@status=0; $(MAKE) -j4 -k flow tested || status=1; \
	$(MAKE) -j2 -k -Oline signoff-core signoff-receiver || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Main job: the link at tt, from reset to the decoded payload. Its bench reads the netlists, the
# drawn cells, the controller library and the flow's clock-to-output.
link: setup
	$(MAKE) -j4 netlists layout cosim flow
	signoff sim signoff/uwb_rx.toml link --corner tt
	@grep -h "taps by bit\|decisions\|payload sent\|did not lock" build/signoff/uwb_rx.sim.link/spec/link/tt/command.log

# Crossed corners, once, outside CI: each block's shortest bench, then the datasheet table
# Cores for the runs outside CI: make crossed JOBS=4
JOBS ?= $(shell nproc)
CROSSED_BENCHES := lna_ac lna_settle noise latch tmplgen seq_check taps off mixint stability prbs
CROSSED_CORNERS := ss_cold_hv,ff_hot_lv,ss_bcs,ff_wcs
# The tt, slow and fast columns come from the last sign-off run, where there is one
CROSSED_ALSO := $(if $(wildcard build/signoff/uwb_rx/spec/values.csv),--also build/signoff/uwb_rx/spec/values.csv)
CROSSED_NOTE := $(if $(CROSSED_ALSO), with tt and slow and fast from the last signoff run in build/signoff)
crossed: netlists cosim
	@# The table is written even where a row misses, and the target then fails with signoff's status
	set -o pipefail; status=0; signoff sim crossed/uwb_rx_crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j $(JOBS) --out build/crossed | tee build/crossed.log || status=$$?; \
	python3 -m uwbrx.tables build/crossed/spec/values.csv $(CROSSED_ALSO) --config crossed/uwb_rx_crossed.toml --out build/crossed/table.rst \
	  --source "make crossed (signoff sim crossed/uwb_rx_crossed.toml)$(CROSSED_NOTE)" --into doc/datasheet.rst --marker crossed && exit $$status

# Mismatch run of the whole receiver, outside CI: prbs at tt, 8 seeds
mismatch: netlists cosim
	set -o pipefail; signoff sim mismatch/uwb_rx_mismatch.toml prbs --corner tt --samples 8 -j $(JOBS) --out build/mismatch | tee build/mismatch.log
	python3 -m uwbrx.tables build/mismatch/spec/values.csv --out build/mismatch/table.rst \
	  --source "make mismatch (signoff sim mismatch/uwb_rx_mismatch.toml)" --into doc/datasheet.rst --marker mismatch

# prbs at six input amplitudes at tt and slow, outside CI, against the model's bit-error records
AMPLITUDES := 10 20 30 60 100 200
amplitude: netlists cosim layout build/records/ber.csv
	set -o pipefail; signoff sim amplitude/uwb_rx_amplitude.toml $(AMPLITUDES:%=prbs_%mvpp) --corner tt,slow -j $(JOBS) --out build/amplitude | tee build/amplitude.log
	python3 -m uwbrx.amplitude build/amplitude/spec/values.csv --model build/records/ber.csv --out build/amplitude/table.rst \
	  --plot doc/amplitude.png --source "make amplitude (signoff sim amplitude/uwb_rx_amplitude.toml)" --into doc/datasheet.rst --marker amplitude

build/records/ber.csv: uwbrx/records.py model/params_tt.txt model/uwb_rx_model.sv model/model_tb.sv
	$(MAKE) ber

# The link at a truncation tolerance of 1, outside CI (the model bench runs at 1 in CI)
accurate: netlists cosim layout flow
	set -o pipefail; signoff sim accurate/uwb_rx_accurate.toml link_accurate --corner tt,slow,fast -j $(JOBS) --out build/accurate | tee build/accurate.log

# Model parameters at tt for the controller bench and the long records, from the model bench's block runs
model-params: netlists cosim layout flow
	signoff sim signoff/uwb_rx.toml model --corner tt --out build/model_tt
	cp build/model_tt/spec/model/tt/parameters.txt model/params_tt.txt

# Datasheet tables from the last sign-off run in build/signoff (the CI run): the performance table
# and the model's parameters and agreement. RUN names that run, as in RUN="CI on a clean clone of abc1234".
datasheet-tables:
	@test -n "$(RUN)" || { echo "name the run: make datasheet-tables RUN=..."; exit 1; }
	{ cat build/signoff/uwb_rx/spec/values.csv; tail -n +2 build/signoff/core/spec/values.csv; } > build/signoff/values.csv
	python3 -m uwbrx.tables build/signoff/values.csv --out build/signoff/table.rst \
	  --source "$(RUN) (signoff run signoff/uwb_rx.toml and signoff/core.toml)" --into doc/datasheet.rst --marker signoff
	python3 -m uwbrx.model_tables build/signoff/uwb_rx/spec --into doc/datasheet.rst --source "$(RUN)"

# Offset contributors of the latch schematic at tt
contrib: netlists
	signoff sim mismatch/uwb_rx_mismatch.toml latch_contrib --schematic --corner tt --out build/contrib

# Largest noise sources of the LNA at 400 MHz and tt, into the datasheet's noise section
noise-contributors: netlists layout
	signoff sim signoff/uwb_rx.toml noise --corner tt --out build/noise
	python3 -m uwbrx.noise build/noise/spec/noise/tt/noise_400.raw --into doc/datasheet.rst --marker noise-contributors \
	  --source "make noise-contributors (signoff sim signoff/uwb_rx.toml noise --corner tt)"

# Long records on the model at tt, outside CI: bit errors against amplitude, and ranging over a scaled tap delay
ber: setup
	python3 -m uwbrx.records ber

ranging: setup
	python3 -m uwbrx.records ranging
