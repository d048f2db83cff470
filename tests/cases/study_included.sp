control code included inside a loop of the control section

R1 a 0 1k
V1 a 0 {vdd}
.control
op
foreach weight 1 2
  let factor = $weight
  .include $ROOT/tests/cases/study_part.inc
  print total
end
.endc
.end
