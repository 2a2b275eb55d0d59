CONFIG := signoff/lepca.toml
CORNER ?= tt
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all rows check-rows unit signoff test readout sim noise-doubling pending clean layout layout-png crossings bias-tolerance plots records records-plots

all: check-rows

rows:
	$(PYTHON) -m lepca.rows benches/lib

check-rows:
	$(PYTHON) -m lepca.rows benches/lib --check

unit:
	$(PYTHON) -m pytest -q tests

# both configurations; the open items are printed whatever the verdict
signoff: layout
	status=0; \
	signoff run signoff/lepca.toml || status=1; \
	signoff run signoff/lepca_core.toml || status=1; \
	echo "--- open items (signoff/pending)"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

test: layout check-rows unit signoff

# typical readout of the whole column, with its figures; every bench simulates the drawn core
readout: layout
	signoff sim $(CONFIG) readout --corner tt

# one bench at one corner: make sim BENCH=noise CORNER=ss_hot
sim:
	@test -n "$(BENCH)" || { echo "make sim: name a bench, as in make sim BENCH=noise CORNER=ss_hot" >&2; exit 2; }
	$(MAKE) --no-print-directory layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# the noise estimate with the DC path across Cf doubled, recorded
noise-doubling: layout
	rm -f doc/runs/noise_doubling.md
	for corner in tt ss_cold ss_hot ff_cold; do \
	    $(PYTHON) -m lepca.doubling --corner $$corner --record doc/runs/noise_doubling.md || status=1; \
	done; exit $${status:-0}

# the drawn core, written as build/layout/lepca_core.gds
# Magic goes on after a Tcl error, so a run that writes no GDS fails here.
layout:
	rm -f build/layout/lepca_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lepca_core.tcl < /dev/null
	test -s build/layout/lepca_core.gds

# the committed picture of the drawn core
layout-png: layout
	$(PYTHON) layout/plot_layout.py build/layout/lepca_core.gds doc/lepca_core_layout.png

# every block and column bench at the crossing corners, outside CI, recorded with failures
crossings: layout
	$(PYTHON) -m lepca.crossings --record doc/runs/crossings.md

# the column benches with 9 and 11 uA on the bias pin, outside CI, recorded with failures
bias-tolerance: layout
	$(PYTHON) -m lepca.tolerance --record doc/runs/bias_tolerance.md

# the datasheet plots in doc/plots, each from one bench at one corner run here
PLOT_RUNS := linearity:tt readout:tt stability:tt noise:tt noise:ss_cold noise:ss_hot noise:ff_cold noise:ss_cold_lowcap

plots: layout
	for run in $(PLOT_RUNS); do \
	    bench=$${run%%:*}; corner=$${run#*:}; \
	    signoff sim signoff/lepca.toml $$bench --corner $$corner --out build/plots/$${bench}_$$corner -j 2 || exit 1; \
	done
	$(PYTHON) -m lepca.plots build/plots doc/plots

# the model against the transistors at tt, outside CI, recorded with failures in doc/runs
records: layout
	status=0; \
	$(PYTHON) -m lepca.records run || status=1; \
	$(MAKE) --no-print-directory records-plots || status=1; \
	exit $$status

records-plots:
	$(PYTHON) -m lepca.records plot
