# ucpadmod: models of the sky130 GPIO pad

TCLSH ?= tclsh
STAGE := sh .ci/stage
UCPADMOD := $(TCLSH) bin/ucpadmod
CELL := sky130_fd_io__top_gpiov2
NETLIST := build/netlist/$(CELL).spice

.PHONY: models test deps ext netlist design training unit check-training liberty signoff pending clean

# Build every model from fresh training runs
models: deps ext netlist
	$(UCPADMOD) train
	$(UCPADMOD) liberty -training build/runs/train/training.tcl

# Unit tests, then the whole sign-off on the committed training data. The
# repeat of the check corner runs beside the sign-off on four workers,
# because neither needs the other, and both must pass.
test: deps ext unit netlist
	@mkdir -p build
	@($(STAGE) check-training $(UCPADMOD) train -check -workers 4 > build/check-training.log 2>&1; \
		echo $$? > build/check-training.status) & \
	$(MAKE) --no-print-directory liberty signoff; status=$$?; \
	wait; cat build/check-training.log; \
	check=$$(cat build/check-training.status); \
	echo "test: sign-off exit $$status, check-training exit $$check"; \
	[ $$status -eq 0 ] && [ $$check -eq 0 ]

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

signoff:
	$(STAGE) signoff signoff run signoff/gpiov2.toml

pending:
	$(UCPADMOD) pending -check

clean:
	rm -rf build
