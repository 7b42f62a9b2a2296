# sg13g2_dfrbpq_1 pins and function, for characterising the kit's own cell

[pins]
CLK = "input"
D = "input"
RESET_B = "input"
Q = "output"
VDD = "power"
VSS = "ground"

[ff]
state = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"

[function]
Q = "IQ"

# A master-slave cell has no X1 or CLKB for the window check to read. The
# slews are points of the kit's own index, so its tables need no interpolation.
[characterise]
clock_slews = [0.0186]
constraint_clock_slews = [0.0186]
data_slews = [0.0186, 0.51636]
reset_slews = [0.0186, 0.51636]
window_check = false
