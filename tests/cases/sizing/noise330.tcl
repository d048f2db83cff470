# the project's specification with the hold noise limit raised to 330 uV, the
# offset limit to 12 mV, and no open rows
base specs/tha.tcl
limits tests/cases/sizing/limits_noise330.toml
pending tests/cases/sizing/none
