# ilseq_dfq_1 stick diagram

SITES = 23
PORTS = "Q CLK D VDD VSS"
NETS = "CLKN CLKI CD1 CD2 CLKB X1 X1B X2 QB QK N1 N2 N3"
LABELS = "X1 X1B X2 QB CLKB"

# device: (width, length) in um
SIZES = {
    "XPC1": (0.64, 0.13),
    "XNC1": (0.42, 0.13),
    "XPC2": (0.84, 0.13),
    "XNC2": (0.55, 0.13),
    "XPD1": (0.15, 0.13),
    "XND1": (0.15, 0.13),
    "XPD2": (0.15, 0.17),
    "XND2": (0.64, 0.17),
    "XPD3": (1.12, 0.13),
    "XND3": (0.15, 0.13),
    "XPM0": (0.30, 0.13),
    "XNM0": (0.64, 0.13),
    "XNM1": (0.64, 0.13),
    "XNM2": (0.64, 0.13),
    "XPI1": (0.40, 0.13),
    "XNI1": (0.55, 0.13),
    "XPI2": (0.15, 0.30),
    "XNI2": (0.15, 0.30),
    "XPM1": (0.20, 0.13),
    "XNM3": (0.42, 0.13),
    "XNM5": (0.20, 0.13),
    "XPM2": (0.50, 0.13),
    "XNM4": (0.42, 0.13),
    "XPI5": (0.42, 0.13),
    "XNI5": (0.30, 0.13),
    "XPI4": (0.15, 0.13),
    "XNI4": (0.15, 0.13),
    "XPI3": (1.12, 0.13),
    "XNI3": (0.74, 0.13),
}

# track name: y in um (heads on a, b and e lie 0.48 apart; qlo to qhi spans the output pin)
TRACKS = {
    "qlo": 0.84,
    "a": 1.34,
    "b": 1.82,
    "c": 2.22,
    "e": 2.30,
    "d": 2.70,
    "qhi": 2.94,
}

# slot  nMOS  pMOS, left to right
#   NET contacted node, NET~ node without contact, DEV:GATE gate,
#   = diffusion with no gate, - nothing, | diffusion break, slot+SPACE adds um before it
COLUMNS = """
s0    CLKN        CLKN
g1    XNC1:CLK    XPC1:CLK
s2    VSS         VDD
g3    XNC2:CLKN   XPC2:CLKN
s4    CLKI        CLKI
b5    |           |
s6    CD1         CD1
g7    XND1:CLKI   XPD1:CLKI
s8    VSS         VDD
g9    XND2:CD1    XPD2:CD1
s10   CD2         CD2
b11   |           |
s12   CLKB        CLKB
g13   XND3:CD2    XPD3:CD2
s14   VSS         VDD
g15   XNM2:D      =
s16   N2~         VDD~
g17   XNM1:CLKB   =
s18   N1~         VDD~
g19   XNM0:CLKI   XPM0:CLKI
s20   X1          X1
g21   XNI2:X1B    XPI2:X1B
s22   VSS         VDD
g23   XNI1:X1     XPI1:X1
s24   X1B         X1B
b25   |           |
s26   X2          -
g27   XNM3:CLKI   -
s28   N3~         X2
g29   XNM5:X1     XPM1:X1
s30   VSS         VDD
g31   XNM4:X1B    XPM2:X2
s32   QB          QB
g33   XNI4:QK     XPI4:QK
s34   VSS         VDD
g35   XNI5:QB     XPI5:QB
s36   QK          QK
b37   |           |
s38   Q           Q
g39   XNI3:QB     XPI3:QB
s40   VSS         VDD
"""

# wire NET LAYER TRACK FROM TO | jog NET LAYER AT TRACK TRACK | poly NET AT TRACK [DX] [h|v]
# via NET AT TRACK [DX] [h|v] | pin NET FROM TO TRACK TRACK | label NET AT TRACK
ROUTES = """
# clock input buffer
poly  CLK   g1     a  +0.085 v
pin   CLK   g1+0.085 g3-0.1 a a
poly  CLKN  g3     b  -0.085 v
wire  CLKN  metal1 b  s0 g3-0.085

# CLKI on Metal2 to the chain, the precharge and the X2 pull-down
via   CLKI  s4     c  v
poly  CLKI  g7     e  +0.11 v
via   CLKI  g7     e  +0.11 v
jog   CLKI  metal1 g7+0.11 e d
poly  CLKI  g19    e  -0.11 v
via   CLKI  g19    e  -0.11 v
jog   CLKI  metal1 g19-0.11 e d
wire  CLKI  metal2 c  s4 s22
jog   CLKI  metal2 s22 a c
wire  CLKI  metal2 a  s22 g27+0.11
poly  CLKI  g27    a  +0.11 v
via   CLKI  g27    a  +0.11 v
jog   CLKI  metal1 g27+0.11 a b

# delay chain
poly  CD1   g9     b  -0.085 v
wire  CD1   metal1 b  s6 g9-0.085
poly  CD2   s10+0.14 a v
wire  CD2   poly   a  s10+0.14 g13
poly  CLKB  g17    b  -0.085 v
wire  CLKB  metal1 b  s12 g17-0.085

# data input
poly  D     g15    a  -0.085 v
pin   D     s12+0.34 g15-0.085 a a

# X1 pair, X1 on poly and X1B on Metal2 to the X2 stage
poly  X1    g23    c  -0.085 v
wire  X1    metal1 c  s20 g23-0.085
wire  X1    poly   b  g23 g29
poly  X1B   g21    a  +0.085 v
wire  X1B   metal1 a  g21+0.085 s24
via   X1B   s24    b  v
wire  X1B   metal2 b  s24 g31-0.11
jog   X1B   metal2 g31-0.11 a b
poly  X1B   g31    a  -0.11 v
via   X1B   g31    a  -0.11 v
jog   X1B   metal1 g31-0.11 a b

# X2 and the output pull-up
poly  X2    g31    c  -0.085 v
wire  X2    metal1 c  s26 g31-0.085

# output pair and driver
poly  QB    g35    a  -0.085 v
wire  QB    metal1 a  s32 g35-0.085
poly  QK    g33    b  +0.085 v
wire  QK    metal1 b  g33+0.085 s36
wire  QB    poly   b  g35 g39
pin   Q     s38-0.02 s38 qlo qhi

# inner nets for the benches
label X1    s20    b
label X1B   s24    a
label X2    s26    b
label QB    s32    b
label CLKB  s12    a
"""
