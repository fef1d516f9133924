cell = "nand2"

[fingers]
MNA = 1
MNB = 1
MPA = 1
MPB = 1
