cell = "igls_latp_1"

[pins]
GATE = { strap = "WD" }
