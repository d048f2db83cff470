# the project's specification with the hold noise limit lowered to 200 uV and
# no open rows
base specs/tha.tcl
limits tests/cases/sizing/limits_noise200.toml
pending tests/cases/sizing/none
