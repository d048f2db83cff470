kit = "sky130"

[[spec]]
name = "sfdr"
figure = "sfdr.sfdr_db"
