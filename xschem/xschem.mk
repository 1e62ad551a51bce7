# xschem views and netlists
XSCHEM_BATCH = xschem -n -s -q -x -r --rcfile xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: netlist

# Emit and netlist on every run, so that no netlist older than the sizing
# file or written by hand can stand in for the real one. xschem needs
# $HOME/.xschem to exist and the undo buffer in memory on this machine.
# It exits 0 when a symbol is missing and drops the device, so the
# netlist is compared with the sizing file afterwards.
netlist:
	bin/vicsize emit tia -sizing design/tia.sizing.tcl -out xschem
	mkdir -p "$$HOME/.xschem" build/netlist
	rm -f build/netlist/tia.spice
	$(XSCHEM_BATCH) -o build/netlist -N tia.spice xschem/tia.sch
	bin/vicsize compare tia -sizing design/tia.sizing.tcl -netlist build/netlist/tia.spice
