# fixed part of the small pump cell, its load split in two
name = "small_part"
cell = "cpx"
section = "up/down servo"

[sigma]
Nsa = -1.5
Nsb = 0.5
Nla = 2.0
Nt = -1.0

[parts]
Nla = ["Nla", "Nla2"]
