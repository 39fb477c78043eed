# Rows of a small configuration for tests/test_datasheet.py
[[spec]]
name = "eye"
about = "Eye height at the bus"

[[spec]]
name = "offset"
about = "Residual offset, worst sample"

[[spec]]
name = "margin"
about = "Voltage margin"

[[spec]]
name = "slack"
about = "Setup slack of the routed logic"

[[spec]]
name = "spread"
about = "Offset sigma (reported)"
