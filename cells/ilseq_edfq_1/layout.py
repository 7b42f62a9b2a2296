# ilseq_edfq_1 stick diagram

SITES = 30
PORTS = "Q CLK D EN VDD VSS"
NETS = "CLKN CLKI CD1 CD2 CLKB ENB X1 X1B X2 QB QK N1 NA NB P N3"
LABELS = "X1 X1B X2 QB CLKB"

# device: (width, length) in um
SIZES = {
    "XPC1": (0.90, 0.13),
    "XNC1": (0.60, 0.13),
    "XPC2": (1.12, 0.13),
    "XNC2": (0.64, 0.13),
    "XPD1": (0.15, 0.13),
    "XND1": (0.15, 0.23),
    "XPD2": (0.15, 0.23),
    "XND2": (0.64, 0.23),
    "XPD3": (1.12, 0.15),
    "XND3": (0.15, 0.23),
    "XNE": (0.20, 0.13),
    "XPE": (0.30, 0.13),
    "XNP1": (0.56, 0.13),
    "XNP2": (0.56, 0.13),
    "XNP3": (0.56, 0.13),
    "XNP4": (0.56, 0.13),
    "XNM1": (0.56, 0.13),
    "XNM0": (0.64, 0.13),
    "XPM0": (0.60, 0.13),
    "XPI1": (0.45, 0.13),
    "XNI1": (0.30, 0.13),
    "XPI2": (0.15, 0.30),
    "XNI2": (0.15, 0.30),
    "XPM1": (0.20, 0.13),
    "XNM3": (0.20, 0.13),
    "XNM5": (0.20, 0.13),
    "XPM2": (0.50, 0.13),
    "XNM4": (0.42, 0.13),
    "XPI5": (0.42, 0.13),
    "XNI5": (0.50, 0.13),
    "XPI4": (0.15, 0.13),
    "XNI4": (0.15, 0.13),
    "XPI3": (1.12, 0.13),
    "XNI3": (0.74, 0.13),
}

# track name: y in um
#   lo     Metal1 that lengthens the NB and N1 contacts for the area rule
#   qlo    bottom of the CLK buffer's Metal1
#   a      heads under the spine: the PDN gates, XNM1, the EN and D pins
#   qp     the Q pin, between the INV3 contacts
#   s      CLKI spine in poly
#   m      Metal1 and poly between the spine and the upper tunnels
#   u, h   CD2 into the upper half of the split D3
#   t      X1 and the P link in poly
#   e      head of the upper half of the split EN inverter
#   q      QK in Metal2
#   k      ENB in Metal1, X1B into the split INV2
#   d      CD1 into the upper half of the split D2
#   c      CLKB in Metal2
TRACKS = {
    "lo": 0.48,
    "qlo": 0.84,
    "a": 1.34,
    "qp": 1.68,
    "s": 1.735,
    "m": 1.82,
    "u": 2.045,
    "h": 2.13,
    "t": 2.22,
    "e": 2.30,
    "q": 2.60,
    "k": 2.63,
    "d": 2.70,
    "c": 3.10,
    "qhi": 2.94,
}

# slot  nMOS  pMOS, left to right
#   NET contacted node, NET~ node without contact, DEV:GATE gate, DEV:GATE! gate that
#   ends at its own heads, = diffusion with no gate, - nothing, | diffusion break,
#   slot+SPACE adds um before it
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
g9    XND2:CD1!   XPD2:CD1!
s10   CD2         CD2
b11   |           |
s12   CLKB        CLKB
g13   XND3:CD2!   XPD3:CD2!
s14   VSS         VDD
g15   XNE:EN!     XPE:EN!
s16   ENB         ENB
b17   |           |
s18   P           -
g19   XNP1:EN     -
s20   NA~         -
g21   XNP2:D      -
s22   VSS         -
g23   XNP3:ENB    -
s24   NB          -
g25   XNP4:QK     -
s26+0.13 P        VDD
g27   XNM1:CLKB   =
s28   N1          VDD~
g29   XNM0:CLKI   XPM0:CLKI
s30   X1          X1
b31   |           |
s32   X2          X2
g33   XNM3:CLKI   =
s34   N3~         X2~
g35   XNM5:X1     XPM1:X1
s36   VSS         VDD
g37   XNI1:X1!    XPI1:X1!
s38   X1B         X1B
b39   |           |
s40   X1          X1
g41   XNI2:X1B!   XPI2:X1B!
s42   VSS         VDD
g43   XNM4:X1B    XPM2:X2
s44   QB          QB
g45   XNI4:QK     XPI4:QK
s46   VSS         VDD
g47   XNI5:QB     XPI5:QB
s48   QK          QK
b49   |           |
s50   Q           Q
g51   XNI3:QB     XPI3:QB
s52   VSS         VDD
"""

# wire NET LAYER TRACK FROM TO | jog NET LAYER AT TRACK TRACK | poly NET AT TRACK [DX] [h|v]
# via NET AT TRACK [DX] [h|v] | pin NET FROM TO TRACK TRACK | label NET AT TRACK
ROUTES = """
# clock input buffer
poly  CLK   g1     a  +0.085 v
pin   CLK   g1+0.085 g3-0.1 a a
poly  CLKN  g3     m  -0.085 v
wire  CLKN  metal1 m  s0 g3-0.085

# CLKI into the break, then a poly spine under the chain, the PDN and the stack to XNM3
poly  CLKI  s6-0.37 s v
wire  CLKI  metal1 s  s4 s6-0.37
wire  CLKI  poly   s  s6-0.37 g33

# delay chain: CD1 to both heads of the split D2, CD2 into the split D3
poly  CD1   g9     a  -0.085 v
poly  CD1   g9     d  -0.085 v
wire  CD1   metal1 a  s6 g9-0.085
wire  CD1   metal1 d  s6 g9-0.085
poly  CD2   s12-0.37 a v
poly  CD2   s12-0.37 h v
wire  CD2   metal1 a  s10 s12-0.37
wire  CD2   metal1 h  s10 s12-0.37
wire  CD2   poly   a  s12-0.37 g13
wire  CD2   poly   u  s12-0.37 g13

# CLKB in Metal2 over the EN inverter and the PDN, whose ENB, EN and P wires block
# Metal1 and poly, then down in Metal1 to a head on XNM1
via   CLKB  s12    c
wire  CLKB  metal2 c  s12 g27+0.17
via   CLKB  g27+0.17 c
jog   CLKB  metal1 g27+0.17 c m
wire  CLKB  metal1 m  g27+0.1 g27+0.17
jog   CLKB  metal1 g27+0.1 m a
poly  CLKB  g27+0.1 a v

# EN: both halves of the split EN inverter, the pin, and a poly line to XNP1
poly  EN    g15-0.085 a  v
poly  EN    g15-0.085 e  v
jog   EN    metal1 g15-0.085 a e
pin   EN    s14-0.02 g15-0.085 a a
wire  EN    poly   a  g15 g19

# ENB from the inverter's drains to XNP3
wire  ENB   metal1 k  s16 g23+0.06
jog   ENB   metal1 g23+0.06 k a
poly  ENB   g23+0.06 a v

# the contacts of NB and N1, which give the heads beside them room, lengthened
# for the Metal1 area rule
wire  NB    metal1 lo s24-0.1 s24+0.1
wire  N1    metal1 lo s28-0.1 s28+0.1

# data input
poly  D     g21    a  +0.085 v
pin   D     s20-0.07 g21+0.085 a a

# P from the left end of the PDN to the node that it shares with XNM1, in poly over
# the PDN's heads and the spine
poly  P     s18    t  v
poly  P     s26    t  v
wire  P     poly   t  s18 s26

# QK in Metal2 from INV5 back over the X1 and output columns to XNP4
via   QK    s48    q
wire  QK    metal2 q  g25+0.03 s48
via   QK    g25+0.03 q
jog   QK    metal1 g25+0.03 q a
poly  QK    g25+0.03 a v

# X1 into the break, under X2 to XNM5 and XPM1, then around the X2 head to INV1 and on to INV2
poly  X1    s32-0.37 t v
wire  X1    metal1 t  s30 s32-0.37
wire  X1    poly   t  s32-0.37 g35
wire  X1    poly   a  g35 g37
wire  X1    poly   t  g35 s40+0.08
poly  X1    s40    t  +0.08 v

# X2 over XNM5 to a head inside the X1 loop, then in poly to XPM2
wire  X2    metal1 m  s32 g35+0.4
poly  X2    g35+0.4 m v
wire  X2    poly   m  g35+0.4 g43

# X1B into the break, under X1 into the split INV2, and on to XNM4
poly  X1B   s40-0.37 a v
poly  X1B   s40-0.37 k v
wire  X1B   metal1 a  s38 s40-0.37
wire  X1B   metal1 k  s38 s40-0.37
wire  X1B   poly   a  s40-0.37 g43
wire  X1B   poly   k  s40-0.37 g41

# output pair and driver
poly  QB    g47    a  -0.085 v
wire  QB    metal1 a  s44 g47-0.085
poly  QK    g45    m  +0.085 v
wire  QK    metal1 m  g45+0.085 s48
wire  QB    poly   m  g47 g51
pin   Q     s50 s50+0.30 qp qp

# inner nets for the benches
label X1    s30    m
label X1B   s38    m
label X2    s32    a
label QB    s44    m
label CLKB  s12    a
"""
