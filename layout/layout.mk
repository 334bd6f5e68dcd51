# DRAWN COMPARATOR
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-picture

# Magic takes a second, so the GDS is always redrawn. Magic exits 0 after a failed
# command, so the old GDS is removed first and the log is searched.
layout:
	mkdir -p build/layout
	rm -f build/layout/comparator.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/comparator.tcl < /dev/null > comparator.log 2>&1
	@! grep -E '^(Error|Unknown|Bad|No such)|must be at least' build/layout/comparator.log || { echo "magic failed (see build/layout/comparator.log)"; rm -f build/layout/comparator.gds; exit 1; }
	@test -s build/layout/comparator.gds || { echo "magic wrote no build/layout/comparator.gds (see build/layout/comparator.log)"; exit 1; }

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/comparator.gds doc/comparator_layout.png
