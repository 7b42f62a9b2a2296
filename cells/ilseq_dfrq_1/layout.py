# ilseq_dfrq_1 stick diagram

SITES = 26
PORTS = "Q CLK D RESET_B VDD VSS"
NETS = "CLKN CLKI CD1 CD2 CLKB X1 X1B X2 QB QK N1 N2 N3 NR1 NR2"
LABELS = "X1 X1B X2 QB CLKB"

# device: (width, length) in um
SIZES = {
    "XPC1": (0.90, 0.13),
    "XNC1": (0.60, 0.13),
    "XPC2": (1.12, 0.13),
    "XNC2": (0.64, 0.13),
    "XPD1": (0.15, 0.13),
    "XND1": (0.15, 0.13),
    "XPD2": (0.15, 0.17),
    "XND2": (0.64, 0.17),
    "XPD3": (1.12, 0.13),
    "XND3": (0.15, 0.13),
    "XPM0": (0.60, 0.13),
    "XNM0": (0.64, 0.13),
    "XNM1": (0.64, 0.13),
    "XNM2": (0.64, 0.13),
    "XPI1": (0.90, 0.13),
    "XNI1": (0.30, 0.13),
    "XPI2": (0.15, 0.30),
    "XNI2": (0.15, 0.30),
    "XPR1": (0.60, 0.13),
    "XNR1": (0.30, 0.13),
    "XPM1": (0.20, 0.13),
    "XNM3": (0.34, 0.13),
    "XNM5": (0.20, 0.13),
    "XPM2": (0.50, 0.13),
    "XNM4": (0.42, 0.13),
    "XPI5": (0.42, 0.13),
    "XNI5": (0.50, 0.13),
    "XPI4": (0.15, 0.13),
    "XNI4": (0.38, 0.13),
    "XPR2": (0.40, 0.13),
    "XNR2": (0.38, 0.13),
    "XPI3": (1.12, 0.13),
    "XNI3": (0.74, 0.13),
}

# track name: y in um
#   a      heads and tunnels below the spine (n side)
#   s      CLKI spine in poly
#   m      Metal1 and poly between the spine and the upper tunnels
#   u      upper tunnel of D3, under the wide XPD3
#   h      head of that tunnel
#   t      X1 in poly and its heads
#   k      X1B in Metal1 over the X1 head, into XPI2
#   d      heads over narrow pMOS
#   floor  QB from the XNM4 drain, under the X1B head of XNM4
#   drive  QB in poly into INV5 and INV3
#   shelf  X1B in Metal1 into XNM4
#   pass   QK in poly between the heads of XNM4 and XPM2
#   lift   X2 in Metal1 into XPM2
#   reset  RESET_B head, bar and pin
#   roof   QB from the XPR2 drain, over the X2 head of XPM2
#   qlo to qhi spans the output pin
TRACKS = {
    "qlo": 0.84,
    "floor": 1.09,
    "a": 1.34,
    "drive": 1.37,
    "shelf": 1.48,
    "s": 1.735,
    "m": 1.82,
    "pass": 1.875,
    "u": 2.045,
    "h": 2.13,
    "t": 2.22,
    "lift": 2.27,
    "reset": 2.33,
    "k": 2.63,
    "d": 2.70,
    "roof": 2.70,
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
g15   XNM2:D      =
s16   N2~         VDD~
g17   XNM1:CLKB   =
s18   N1~         VDD~
g19+0.17 XNM0:CLKI XPM0:CLKI
s20   X1          X1
b21   |           |
s22   X2          X2
g23   XNM3:CLKI   =
s24   N3~         X2~
g25   XNM5:X1     XPM1:X1
s26   VSS         VDD
g27   XNI1:X1!    XPI1:X1!
s28   X1B         X1B
b29   |           |
s30   X1          VDD
g31   XNI2:X1B!   XPI2:X1B!
s32   NR1~        X1
g33   XNR1:RESET_B XPR1:RESET_B
s34   VSS         VDD
g35   XNR2:RESET_B XPR2:RESET_B
s36   NR2~        QB
g37   XNI4:QK     XPI4:QK
s38   QB          VDD
g39   XNM4:X1B    XPM2:X2
s40   VSS         QB
b41   |           |
s42   QK          QK
g43   XNI5:QB     XPI5:QB
s44   VSS         VDD
g45   XNI3:QB     XPI3:QB
s46   Q           Q
"""

# wire NET LAYER TRACK FROM TO | jog NET LAYER AT TRACK TRACK | poly NET AT TRACK [DX] [h|v]
# via NET AT TRACK [DX] [h|v] | pin NET FROM TO TRACK TRACK | label NET AT TRACK
ROUTES = """
# clock input buffer
poly  CLK   g1     a  +0.085 v
pin   CLK   g1+0.085 g3-0.1 a a
poly  CLKN  g3     m  -0.085 v
wire  CLKN  metal1 m  s0 g3-0.085

# CLKI into the break, then a poly spine under the chain and the stack to XNM3
poly  CLKI  s6-0.37 s v
wire  CLKI  metal1 s  s4 s6-0.37
wire  CLKI  poly   s  s6-0.37 g23

# delay chain: CD1 to both heads of the split D2, CD2 under CLKB into the split D3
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

# data input and CLKB over the spine
poly  D     g15    a  -0.1 v
wire  D     metal1 a  g15-0.3 g15+0.015
pin   D     g15-0.3 g15+0.015 a a
wire  CLKB  metal1 m  s12 g17+0.085
jog   CLKB  metal1 g17+0.085 m a
poly  CLKB  g17    a  +0.085 v

# X1 into the break, to XNM5/XPM1 and INV1, then to both NAND drains
poly  X1    s22-0.37 t v
wire  X1    metal1 t  s20 s22-0.37
wire  X1    poly   t  s22-0.37 g25
wire  X1    poly   a  g25 g27
wire  X1    poly   t  g25 s30-0.09
poly  X1    s30    t  -0.09 v
wire  X1    metal1 t  s30 s32

# X2 to a head inside the split XNI2/XPI2, then in Metal1 to XPM2
wire  X2    metal1 m  s22 g25+0.4
poly  X2    g25+0.4 m v
wire  X2    poly   m  g25+0.4 g31
poly  X2    g31    m  +0.03 h
wire  X2    metal1 m  g31+0.03 s36+0.1
jog   X2    metal1 s36+0.1 m lift
wire  X2    metal1 lift s36+0.1 g39-0.085
poly  X2    g39-0.085 lift v

# X1B through the break into XNI2, in Metal1 into XPI2 and XNM4
poly  X1B   s30-0.37 a v
wire  X1B   metal1 a  s28 s30-0.37
wire  X1B   poly   a  s30-0.37 g31
poly  X1B   g31    a  v
wire  X1B   metal1 k  s28 g31
poly  X1B   g31    k  v
wire  X1B   metal1 shelf g31 g39-0.085
poly  X1B   g39-0.085 shelf v

# reset pair and its pin
wire  RESET_B poly reset g33 g35
poly  RESET_B g35  reset v
pin   RESET_B s34-0.06 s34+0.12 lift k

# QB drains, then QB in poly to INV5 and INV3
# The roof is drawn in two overlapping halves, so that neither spans the XNM4
# drain and pulls its contact up through the X1B and X2 wires.
wire  QB    metal1 roof  s36 s38-0.01
wire  QB    metal1 roof  s38+0.01 s40
wire  QB    metal1 floor s38 s40
wire  QB    metal1 drive s40 s40+0.16
poly  QB    s40+0.16 drive v
wire  QB    poly   drive s40+0.16 g45

# QK back through the break, between the XNM4 and XPM2 heads
wire  QK    metal1 pass s42-0.14 s42
poly  QK    s42-0.14 pass v
wire  QK    poly   pass g37 s42-0.14

# output pin
pin   Q     s46-0.17 s46 qlo qhi

# inner nets for the benches
label X1    s30    m
label X1B   s28    m
label X2    s22    a
label QB    s40    drive
label CLKB  s12    a
"""
