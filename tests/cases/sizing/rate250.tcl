# the project's specification at 250 MS/s
base specs/tha.tcl
converter {sample_rate 250}
