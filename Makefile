# vicsize: TIA sizing, layout and sign-off
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

# Stop with a clear message when a tool that a target needs is missing
define require
	@for tool in $(1); do \
		command -v $$tool >/dev/null 2>&1 || { echo "make $@: $$tool is needed but is not on PATH" >&2; exit 1; }; \
	done
endef

JOBS ?= 2
TABLES ?= build/lut
SIZED ?= build/sizing

# Time one make step and print its seconds
define timed
	@start=$$(date +%s); $(MAKE) $(1) || exit 1; echo "make $@: step $(1) took $$(( $$(date +%s) - start )) s"
endef

.PHONY: all char size netlist layout wiring signoff crossings test suites pending clean require-netlist require-layout

all: signoff

# Build the lookup tables of every device at every corner and crossing
char:
	$(call require,tclsh ngspice)
	bin/vicsize char -config signoff/rx-crossings.toml -out build/lut -jobs $(JOBS)

# Search the sizing into build/sizing. Status 3 names unmet rows: it is
# recorded in build/sizing/status and the build goes on, so that signoff
# gives an OPEN verdict. Any other failure stops the build.
size:
	$(call require,tclsh)
	@test -d $(TABLES) || $(MAKE) char
	@rm -f $(SIZED)/tia.sizing.tcl $(SIZED)/status
	@mkdir -p $(SIZED)
	@status=0; bin/vicsize size tia -tables $(TABLES) -out $(SIZED)/tia.sizing.tcl || status=$$?; \
	echo $$status > $(SIZED)/status; \
	if [ $$status -eq 3 ]; then \
		echo "make size: the solve left rows unmet (status 3); $(SIZED)/tia.sizing.tcl is its best candidate"; \
	elif [ $$status -ne 0 ]; then \
		echo "make size: the solve failed with status $$status" >&2; exit $$status; \
	fi

include xschem/xschem.mk
include layout/layout.mk

netlist: require-netlist
layout: require-layout

require-netlist:
	$(call require,tclsh xschem)

require-layout:
	$(call require,tclsh klayout magic)

# Sum the wiring capacitance of each signal net of the extracted layout.
# The old table is removed first, so that a failed run leaves none behind.
wiring:
	$(call require,tclsh signoff)
	rm -f build/wiring/tia.wiring.tcl
	signoff extract signoff/rx.toml tia
	bin/vicsize wiring tia -netlist build/extracted/tia.spice -out build/wiring/tia.wiring.tcl

# Sign off the block from fresh netlists, layout and wiring table
signoff:
	$(call require,tclsh xschem klayout magic netgen ngspice signoff)
	$(call timed,char)
	$(call timed,size)
	$(call timed,netlist)
	$(call timed,layout)
	$(call timed,wiring)
	@start=$$(date +%s); signoff run signoff/rx.toml || exit 1; echo "make $@: step signoff run took $$(( $$(date +%s) - start )) s"

# Run every bench at the range crossings as well, in a run folder of its own
crossings: size
	$(call require,tclsh xschem klayout magic netgen ngspice signoff)
	$(MAKE) netlist
	$(MAKE) layout
	$(MAKE) wiring
	signoff run signoff/rx-crossings.toml -D set=crossings

# Build, sign off, then run the tcltest suites and print the open items.
# The steps run one after another, so that make -j keeps the order.
test:
	$(call timed,signoff)
	$(call timed,suites)
	$(MAKE) pending

suites:
	$(call require,tclsh ngspice xschem)
	tclsh tests/all.tcl

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
