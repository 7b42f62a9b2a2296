# Garbled planned cells for kit-gaps tests: an unknown logic

[[cell]]
name = "ilseq_xdfq_1"
reset = false
set = false
enable = false
scan = false
logic = "xor2"
drive = 1
outputs = ["Q"]
