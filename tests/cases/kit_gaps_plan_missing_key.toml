# Garbled planned cells for kit-gaps tests: no drive

[[cell]]
name = "ilseq_dfq_1"
reset = false
set = false
enable = false
scan = false
logic = "none"
outputs = ["Q"]
