# ucpadmod: models of the sky130 GPIO pad

TCLSH ?= tclsh
STAGE := sh .ci/stage
UCPADMOD := $(TCLSH) bin/ucpadmod
CELL := sky130_fd_io__top_gpiov2
NETLIST := build/netlist/$(CELL).spice
CORNERS := tt_tt_025C_1v80_3v30 ss_ss_100C_1v60_3v00

.PHONY: models test deps ext netlist design training unit check-training liberty ibis heldout outpad padin direct signoff pending clean

# Build every model from fresh training runs, with the IBIS file of the
# embedded default request, then the OUT to PAD and PAD to IN benches at
# both kit corners and the held-out bench at every triple, with their
# reports
models: deps ext netlist
	$(UCPADMOD) train
	$(UCPADMOD) liberty -training build/runs/train/training.tcl
	$(UCPADMOD) ibis -training build/runs/train/training.tcl
	$(MAKE) --no-print-directory outpad
	$(MAKE) --no-print-directory padin REPORT=1
	$(UCPADMOD) heldout -triples all -training build/runs/train/training.tcl \
		-report doc/reports/heldout_all.md

# Unit tests, then the whole sign-off on the committed training data. The
# direct runs of the padin and heldout benches and the repeat of the check
# corner's fixed jobs go through one pool (bin/ucpadmod direct), on the
# cores that signoff's own runs leave free, beside signoff; where none are
# free, the pool runs first on every core. signoff's padin and heldout
# benches wait for the pool while build/direct.running names it, and reuse
# its runs.
test: deps ext netlist unit
	@mkdir -p build; rm -f build/direct.running build/direct.status
	@$(MAKE) --no-print-directory liberty || exit 1; \
	$(MAKE) --no-print-directory ibis || exit 1; \
	set -- $$($(UCPADMOD) direct -plan) || exit 1; \
	echo "test: direct runs $$1 signoff on $$2 cores"; \
	if [ "$$1" = beside ]; then \
		($(STAGE) direct $(UCPADMOD) direct -beside $$2 > build/direct.log 2>&1; \
			echo $$? > build/direct.status) & \
		echo $$! > build/direct.running; \
	else \
		echo before > build/direct.running; \
		$(STAGE) direct $(UCPADMOD) direct -before $$2 > build/direct.log 2>&1; \
		echo $$? > build/direct.status; \
	fi; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait; cat build/direct.log; \
	direct=$$(cat build/direct.status); \
	echo "test: sign-off exit $$status, direct runs exit $$direct"; \
	[ $$status -eq 0 ] && [ $$direct -eq 0 ]

deps:
	sh .ci/install

ext:
	$(STAGE) build $(MAKE) -C src

unit: ext
	$(STAGE) unit $(TCLSH) tests/all.tcl

netlist: $(NETLIST)

$(NETLIST): pads/$(CELL).tcl lib/ucpadmod/extract.tcl lib/ucpadmod/netlist.tcl lib/ucpadmod/lvs.tcl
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

# IBIS file of the embedded default request
ibis: ext
	$(STAGE) ibis $(UCPADMOD) ibis

# Direct I-V runs at the held-out triple of CI
heldout:
	$(STAGE) heldout $(UCPADMOD) heldout

# Direct OUT to PAD runs on the full grid at the kit corners, both at
# once, each with its report in doc/reports
outpad:
	$(STAGE) outpad sh -c 'workers=$$(( ($$(nproc) + 1) / 2 )); status=0; pids=""; \
		for corner in $(CORNERS); do \
			$(UCPADMOD) outpad -corner $$corner -workers $$workers \
				-report doc/reports/outpad_$$corner.md > build/outpad-$$corner.log 2>&1 & \
			pids="$$pids $$!"; \
		done; \
		for pid in $$pids; do wait $$pid || status=1; done; \
		cat build/outpad-*.log; exit $$status'

# Direct PAD to IN runs at the kit corners, both at once on three workers
# each; with REPORT=1, each corner's report goes to doc/reports
padin:
	$(STAGE) padin sh -c 'status=0; pids=""; \
		for corner in $(CORNERS); do \
			report=""; \
			if [ -n "$(REPORT)" ]; then report="-report doc/reports/padin_$$corner.md"; fi; \
			$(UCPADMOD) padin -corner $$corner -workers 3 $$report > build/padin-$$corner.log 2>&1 & \
			pids="$$pids $$!"; \
		done; \
		for pid in $$pids; do wait $$pid || status=1; done; \
		cat build/padin-*.log; exit $$status'

signoff:
	$(STAGE) signoff signoff run signoff/gpiov2.toml

pending:
	$(UCPADMOD) pending -check

clean:
	rm -rf build
