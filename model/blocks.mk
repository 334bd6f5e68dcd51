# MODEL MEASUREMENT TESTS
.PHONY: fits-test sndr-test

fits-test:
	tclsh tests/cases/fits/test_fits.tcl

# No cache or bytecode is left in the work tree.
sndr-test:
	PYTHONDONTWRITEBYTECODE=1 python3 -m pytest -q -p no:cacheprovider tests/cases/sndr
