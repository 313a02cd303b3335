# Package, a 38 ohm via, board, a layer-change via and more board, 14 dB at 1.5 GHz
name = "via_board"

# Fine-line package stripline, 6 um by 5 um copper in build-up film (er 3.3)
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
length = 0.0443                # m

# Ball and via into the board, 38 ohm, 0.25 mm plated barrel with 25 um copper in FR-4 (er 4.2)
[[trace]]
name = "via_package"
dc_resistance = 0.9            # ohm/m
skin_resistance = 12.0         # ohm/m at 1 GHz
inductance = 259.8e-9          # H/m
capacitance = 179.9e-12        # F/m at reference_frequency
loss_tangent = 0.022
reference_frequency = 1.0e9    # Hz
dielectric_low = 1.0e3         # Hz
dielectric_high = 1.0e12       # Hz
length = 0.0025                # m

# Board stripline on the upper layer, 89 um by 17 um copper in FR-4 (er 4.2)
[[trace]]
name = "board_upper"
dc_resistance = 11.4           # ohm/m
skin_resistance = 62.0         # ohm/m at 1 GHz
inductance = 341.8e-9          # H/m
capacitance = 136.7e-12        # F/m at reference_frequency
loss_tangent = 0.022
reference_frequency = 1.0e9    # Hz
dielectric_low = 1.0e3         # Hz
dielectric_high = 1.0e12       # Hz
length = 0.40                  # m

# Layer-change via, as the via into the board but shorter
[[trace]]
name = "via_layer"
dc_resistance = 0.9            # ohm/m
skin_resistance = 12.0         # ohm/m at 1 GHz
inductance = 259.8e-9          # H/m
capacitance = 179.9e-12        # F/m at reference_frequency
loss_tangent = 0.022
reference_frequency = 1.0e9    # Hz
dielectric_low = 1.0e3         # Hz
dielectric_high = 1.0e12       # Hz
length = 0.0016                # m

# Board stripline on the lower layer, as on the upper layer
[[trace]]
name = "board_lower"
dc_resistance = 11.4           # ohm/m
skin_resistance = 62.0         # ohm/m at 1 GHz
inductance = 341.8e-9          # H/m
capacitance = 136.7e-12        # F/m at reference_frequency
loss_tangent = 0.022
reference_frequency = 1.0e9    # Hz
dielectric_low = 1.0e3         # Hz
dielectric_high = 1.0e12       # Hz
length = 0.3231                # m
