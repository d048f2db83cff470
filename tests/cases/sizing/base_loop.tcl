# a base that names itself, which must fail
base tests/cases/sizing/base_loop.tcl
