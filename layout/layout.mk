# DRAWN COMPARATOR
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-picture

# Magic takes a second, so the GDS is always redrawn. Magic exits 0 after a failed
# command, so its log is searched, and a failed drawing leaves no GDS. Each drawing is made in
# a folder of its own and renamed into place, so that a run which reads the GDS while another
# make redraws it never finds it missing or half written.
layout:
	@mkdir -p build/layout; draw=build/layout/draw.$$$$; rm -rf $$draw; mkdir $$draw; \
	echo "magic layout/comparator.tcl in $$draw"; \
	( cd $$draw && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/comparator.tcl < /dev/null > comparator.log 2>&1 ); \
	mv $$draw/comparator.log build/layout/comparator.log; \
	if grep -E '^(Error|Unknown|Bad|No such)|must be at least' build/layout/comparator.log; then \
	  echo "magic failed (see build/layout/comparator.log)"; rm -rf $$draw build/layout/comparator.gds; exit 1; fi; \
	if ! test -s $$draw/comparator.gds; then \
	  echo "magic wrote no comparator.gds (see build/layout/comparator.log)"; rm -rf $$draw build/layout/comparator.gds; exit 1; fi; \
	mv $$draw/comparator.gds build/layout/comparator.gds; rm -rf $$draw

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/comparator.gds doc/comparator_layout.png
