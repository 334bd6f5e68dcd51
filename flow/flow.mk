# CONTROL FLOW
.PHONY: flow flow-test

flow:
	tclsh flow/flow.tcl build/flow

flow-test:
	tclsh tests/cases/flow/test_reports.tcl
