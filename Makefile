# ucpadmod: models of the sky130 GPIO pad

TCLSH ?= tclsh
STAGE := sh .ci/stage
UCPADMOD := $(TCLSH) bin/ucpadmod
CELL := sky130_fd_io__top_gpiov2
NETLIST := build/netlist/$(CELL).spice
CORNERS := tt_tt_025C_1v80_3v30 ss_ss_100C_1v60_3v00

.PHONY: models test deps ext netlist design training unit check-training liberty outpad signoff pending clean

# Build every model from fresh training runs
models: deps ext netlist
	$(UCPADMOD) train
	$(UCPADMOD) liberty -training build/runs/train/training.tcl

# Unit tests, then the whole sign-off on the committed training data. The
# repeat of the check corner runs beside the rest on four workers, because
# nothing else needs it, and it must pass. The direct OUT to PAD runs are
# made on half of the cores for each corner beside signoff, whose outpad
# bench waits for them (build/outpad.running) and reuses them, because
# signoff gives a bench one core.
test: deps ext unit netlist
	@mkdir -p build
	@($(STAGE) check-training $(UCPADMOD) train -check -workers 4 > build/check-training.log 2>&1; \
		echo $$? > build/check-training.status) & \
	$(MAKE) --no-print-directory liberty || exit 1; \
	($(MAKE) --no-print-directory outpad > build/outpad.log 2>&1; echo $$? > build/outpad.status) & \
	echo $$! > build/outpad.running; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait; cat build/outpad.log build/check-training.log; \
	direct=$$(cat build/outpad.status); \
	check=$$(cat build/check-training.status); \
	echo "test: sign-off exit $$status, outpad exit $$direct, check-training exit $$check"; \
	[ $$status -eq 0 ] && [ $$direct -eq 0 ] && [ $$check -eq 0 ]

deps:
	sh .ci/install

ext:
	$(STAGE) build $(MAKE) -C src

unit: ext
	$(STAGE) unit $(TCLSH) tests/all.tcl

netlist: $(NETLIST)

$(NETLIST): pads/$(CELL).tcl lib/ucpadmod/netlist.tcl lib/ucpadmod/lvs.tcl
	$(STAGE) netlist $(UCPADMOD) netlist

design: ext
	$(UCPADMOD) design

# Simulate every training corner again and replace the committed data
training: ext netlist
	$(UCPADMOD) train -commit

check-training: ext netlist
	$(STAGE) check-training $(UCPADMOD) train -check

liberty: ext
	$(STAGE) liberty $(UCPADMOD) liberty

# Direct OUT to PAD runs at the kit corners, both at once
outpad: liberty
	$(STAGE) outpad sh -c 'workers=$$(( ($$(nproc) + 1) / 2 )); status=0; pids=""; \
		for corner in $(CORNERS); do \
			$(UCPADMOD) outpad -corner $$corner -workers $$workers > build/outpad-$$corner.log 2>&1 & \
			pids="$$pids $$!"; \
		done; \
		for pid in $$pids; do wait $$pid || status=1; done; \
		cat build/outpad-*.log; exit $$status'

signoff:
	$(STAGE) signoff signoff run signoff/gpiov2.toml

pending:
	$(UCPADMOD) pending -check

clean:
	rm -rf build
