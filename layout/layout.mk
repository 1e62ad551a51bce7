# TIA layout views
MAGIC_RC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_KIT = $(PDK_ROOT)/$(PDK)/libs.tech/klayout
NPN_NX = $(shell tclsh layout/npn_nx.tcl design/tia.sizing.tcl)

.PHONY: layout

# Draw the npn from the kit's PCell, the rest in Magic, then add EXTBlock
layout: design/tia.sizing.tcl layout/tia.tcl layout/devices.tcl layout/route.tcl layout/npn.py layout/extblock.py lib/vicsize/tia.tcl
	mkdir -p build/layout build/gds build/lef
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -r layout/npn.py -rd nx=$(NPN_NX) \
		-rd gds=build/layout/npn_nx$(NPN_NX).gds -rd pins=build/layout/npn_nx$(NPN_NX).tcl
	VICSIZE_SIZING=design/tia.sizing.tcl VICSIZE_NPN=build/layout/npn_nx$(NPN_NX).tcl \
	VICSIZE_BUILD=build/layout VICSIZE_GDS=build/gds/tia.gds VICSIZE_LEF=build/lef/tia.lef \
		magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/tia.tcl > build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	grep '^tia.tcl:' build/layout/magic.log
	test -s build/gds/tia.gds -a -s build/lef/tia.lef
	klayout -zz -r layout/extblock.py -rd gds=build/gds/tia.gds
