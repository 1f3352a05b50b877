# ----------------------------------------------------------------------
#  Makefile  build, test and sign-off targets of ravtrimflash
# ----------------------------------------------------------------------

CONFIG := signoff/ravtrimflash.toml
BENCH  ?= offset
CORNER ?= tt

.PHONY: all rtl test main sim signoff crossings pending layout clean

all: rtl

rtl:
	tclsh scripts/build_rtl.tcl

test: rtl
	tclsh tests/all.tcl

main: rtl layout
	tclsh scripts/main.tcl

sim: rtl layout
	tclsh scripts/sim.tcl $(CONFIG) $(BENCH) $(CORNER)

signoff: rtl layout
	signoff run signoff/ravtrimflash_slice.toml
	signoff run $(CONFIG)

crossings: rtl
	tclsh scripts/crossings.tcl

pending:
	tclsh scripts/pending.tcl

layout:
	tclsh scripts/layout.tcl

clean:
	tclsh scripts/clean.tcl
