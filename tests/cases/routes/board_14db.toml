# Board-dominated route, 14 dB at 1.5 GHz with about 1 dB of DC loss
name = "board_14db"

# Fine-line package stripline, 6 um by 5 um copper in build-up film (er 3.3), 5 mm
[[trace]]
name = "package"
dc_resistance = 573.0          # ohm/m
skin_resistance = 420.0        # ohm/m at 1 GHz
inductance = 303.0e-9          # H/m
capacitance = 121.2e-12        # F/m at reference_frequency
loss_tangent = 0.020
reference_frequency = 1.0e9    # Hz
dielectric_low = 1.0e3         # Hz
dielectric_high = 1.0e12       # Hz
length = 0.005                 # m

# Wide board stripline, 150 um by 35 um copper in FR-4 (er 4.2)
[[trace]]
name = "board"
dc_resistance = 3.3            # ohm/m
skin_resistance = 42.0         # ohm/m at 1 GHz
inductance = 341.8e-9          # H/m
capacitance = 136.7e-12        # F/m at reference_frequency
loss_tangent = 0.022
reference_frequency = 1.0e9    # Hz
dielectric_low = 1.0e3         # Hz
dielectric_high = 1.0e12       # Hz
length = 1.2373                # m
