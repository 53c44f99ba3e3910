# FINCAL build and checks
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim layout layout-pex layout-reduced layout-drc test calibrate crossings tracking clean

all: cosim

# calibration logic as a d_cosim library; vlnggen names it after the .v source
cosim: build/cosim/fincal_cal_cosim.so

build/cosim/fincal_cal_cosim.so: rtl/fincal_cal.sv rtl/fincal_cal_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/fincal_cal.sv rtl/fincal_cal_cosim.v build/cosim/
	verilator --lint-only -Wall build/cosim/fincal_cal.sv
	cd build/cosim && ngspice vlnggen fincal_cal_cosim.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/cosim/vlnggen.log; echo "error: vlnggen made no library" >&2; exit 1; }

# integrator A drawn from the kit's generators, with its capacitance-only extraction
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
PYTHON_KLAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout: build/layout/integrator.gds

build/layout/integrator.gds: layout/integrator.tcl scripts/layout_extblock.py
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/integrator.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -f build/layout/integrator.ext.spice || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_KLAYOUT) scripts/layout_extblock.py $@

# signoff's extraction of the layout (LVS first), with the inner nets that the benches probe
# renamed; signoff/integrator.toml simulates this netlist
layout-pex: build/layout/integrator.pex.spice

build/layout/integrator.pex.spice: build/layout/integrator.gds scripts/pex_probes.py
	sed '/^extracted = /d' signoff/integrator.toml > build/layout/integrator.extract.toml
	signoff extract build/layout/integrator.extract.toml integrator
	$(PYTHON) scripts/pex_probes.py build/extracted/integrator.spice $@

# the whole-circuit benches' netlist of integrator A: fingers merged and named after the
# schematic, couplings between moving nets kept and the rest grounded
INTEGRATOR_CELLS := cells/integrator.spice cells/ota.spice cells/s2r_core.spice

layout-reduced: build/layout/integrator.reduced.spice

build/layout/integrator.reduced.spice: build/layout/integrator.pex.spice scripts/pex_reduce.py $(INTEGRATOR_CELLS)
	$(PYTHON) scripts/pex_reduce.py $< $@ --schematic $(INTEGRATOR_CELLS)

# the kit's KLayout deck on one thread
layout-drc: build/layout/integrator.gds
	rm -rf build/layout/drc
	$(PYTHON_KLAYOUT) $(KLAYOUT_DRC) --path=$< --topcell=integrator --mp=1 --density_thr=1 --no_density --run_mode=deep --run_dir=build/layout/drc > build/layout/drc.log 2>&1
	$(PYTHON_KLAYOUT) scripts/layout_drc_count.py build/layout/drc

test: all layout-pex layout-reduced
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "error: pytest collected no test" >&2; exit 1; fi; exit $$status
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# one calibration of the whole circuit on transistors at typical
calibrate: all
	signoff sim signoff/fincal.toml cal --corner tt --samples 0

# short block benches at the corner crossings, outside CI (doc/design_review.rst)
crossings:
	$(PYTHON) scripts/crossings.py

# biquad and replica against the S-2R formula at the four corners, outside CI (doc/design_review.rst)
tracking:
	for corner in tt slow_hot slow_cold fast_cold; do \
		signoff sim benches/tracking.toml tracking_block --corner $$corner --samples 0 || exit 1; \
		signoff sim benches/tracking.toml tracking_replica --corner $$corner --samples 0 || exit 1; \
	done

clean:
	rm -rf build
