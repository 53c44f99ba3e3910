# FINCAL build and checks
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim test calibrate crossings tracking clean

all: cosim

# calibration logic as a d_cosim library; vlnggen names it after the .v source
cosim: build/cosim/fincal_cal_cosim.so

build/cosim/fincal_cal_cosim.so: rtl/fincal_cal.sv rtl/fincal_cal_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/fincal_cal.sv rtl/fincal_cal_cosim.v build/cosim/
	verilator --lint-only -Wall build/cosim/fincal_cal.sv
	cd build/cosim && ngspice vlnggen fincal_cal_cosim.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/cosim/vlnggen.log; echo "error: vlnggen made no library" >&2; exit 1; }

test: all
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
