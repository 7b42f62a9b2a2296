# test stick diagram cut off in the middle of its tables

SITES = 3
PORTS = "Y A VDD VSS"
NETS = ""
SIZES = {
    "XP": (0.64, 0.13),
