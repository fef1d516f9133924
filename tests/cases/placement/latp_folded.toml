cell = "latp_folded"

[fingers]
MPD = 2
MPDG = 2
MND = 2
MNDG = 2
MPQ = 2
MNQ = 2
