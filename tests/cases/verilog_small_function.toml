# small_pdfq_1 pins and function

[pins]
CLK = "input"
D = "input"
Q = "output"
VDD = "power"
VSS = "ground"

[ff]
state = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "D"

[function]
Q = "IQ"
