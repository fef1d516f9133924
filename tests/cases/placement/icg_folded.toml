cell = "icg_folded"

[fingers]
MPA = 2
MPB = 2
MNA = 2
MNB = 2
MPO = 2
MNO = 2
