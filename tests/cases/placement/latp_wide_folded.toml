cell = "latp_wide_folded"

[fingers]
MPDG = 2
MPD = 2
MPS = 2
MPQ = 2
MND = 2
MNDG = 2
