# small_edfrq_1 pins and function

[pins]
CLK = "input"
D = "input"
EN = "input"
RESET_B = "input"
Q = "output"
Q_N = "output"
VDD = "power"
VSS = "ground"

[ff]
state = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "(EN*D)+(!EN*IQ)"
clear = "!RESET_B"

[function]
Q = "IQ"
Q_N = "IQN"
