# small_edfq_1 pins and function

[pins]
CLK = "input"
D = "input"
EN = "input"
Q = "output"
VDD = "power"
VSS = "ground"

[ff]
state = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "(D&EN)|(IQ&!EN)"

[function]
Q = "IQ"
