# test inverter stick diagram

SITES = 3
PORTS = "Y A VDD VSS"
NETS = ""
LABELS = ""

SIZES = {
    "XP": (0.64, 0.13),
    "XN": (0.42, 0.13),
}

TRACKS = {
    "low": 0.84,
    "a": 1.26,
    "b": 1.68,
    "high": 2.94,
}

COLUMNS = """
s0    VSS       VDD
g1    XN:A      XP:A
s2+0.19 Y       Y
"""

ROUTES = """
poly  A  g1  a  -0.085 v
pin   A  g1-0.085 g1-0.085 a b
pin   Y  s2  s2  low high
"""
