# ------------------------------------------------------------------------------
# cells.toml  cell set of the read-back case library
# ------------------------------------------------------------------------------

[case_einvp]
topology    = "same"
inputs      = ["A", "TE"]
outputs     = { Z = "(!A)" }
three_state = { Z = "!TE" }

[case_xor2]
topology = "same"
inputs   = ["A", "B"]
outputs  = { X = "(A&!B) | (!A&B)" }
