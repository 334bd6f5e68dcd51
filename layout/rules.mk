# RULE FIGURES
RULES_GDS := build/layout/comparator.gds

.PHONY: rules rules-test

rules:
	@test -f $(RULES_GDS) || { echo "no $(RULES_GDS), run make layout first"; exit 1; }
	$(PYTHON_EXE) layout/rules.py $(RULES_GDS) --top comparator

rules-test:
	$(PYTHON_EXE) -m unittest discover -s tests/cases/rules -v
