cell = "igls_latp_1"

[pins]
D = { strap = "GCLK" }
GATE = { strap = "WD" }
