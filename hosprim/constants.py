# Resonator and supply constants

# Motional branch, Table 1 of "Design of Ultra-Low Power Pulse-Driven MEMS Oscillator"
LX = 895.0
CX = 26.6e-15
RX = 36.7e3

# Feedthrough and pad capacitances, the project's stated model values
CP = 0.3e-12
CO1 = 2.0e-12
CO2 = 2.0e-12

# Nominal operating point
VDD = 1.8
VSUP = 0.8
T_ON = 200e-9
