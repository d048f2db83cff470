divider that writes a table into the folder it runs in

R1 a 0 1k
R2 b a 1k
V1 b 0 {vdd}
.control
op
wrdata study_writes_table.txt v(a)
let half = v(a)
print half
.endc
.end
