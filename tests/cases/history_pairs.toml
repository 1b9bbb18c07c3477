# Two-edge bench values beside single-edge runs from the DC operating point
#
# Each pair was measured with the bench's own pilot, step, windows and measure at the slowest kit
# slew, on the extracted netlists. two_edge_ns is the bench's value, where the second edge starts
# from the state that the first edge left. single_edge_ns is the same edge run alone, its input held
# at the level before the edge from the DC operating point on. preconditioned_ns is the same edge
# run after an opposite input edge and one bench window, which is what the bench's second edge sees.
# For each cell, corner and edge the pair kept is the one where the choice of start moves the value
# most against the unseen bound (5 % or 2 ps): the single-edge run on the second edge, the
# preconditioned run on the first.
# The issue rows are sg13g2_a21oi_1 B1 to Y at 1.20 V, 1.7873 ns and 0.0847 pF, with the table
# value bilinear over the four committed grid points around it, each measured by the bench.
# The gate rows hold each inner PMOS gate net at the DC operating point of both static states,
# as the stress analysis reads it, and in the bench's transient before each edge, for the side state
# and load where the two differ most.

pair = [
    {corner = "fresh_1p08", cell = "sg13g2_a21oi_1", related_pin = "B1", output = "Y", when = "A1&!A2", slew = 2.5074, load = 0.001, table = "fall_transition", edge = "first", two_edge_ns = 0.330147, single_edge_ns = 0.330147, preconditioned_ns = 0.319852},
    {corner = "fresh_1p08", cell = "sg13g2_a21oi_1", related_pin = "A1", output = "Y", when = "A2&!B1", slew = 2.5074, load = 0.001, table = "rise_transition", edge = "second", two_edge_ns = 0.286994, single_edge_ns = 0.283945, preconditioned_ns = 0.286994},
    {corner = "fresh_1p08", cell = "sg13g2_mux2_1", related_pin = "A1", output = "X", when = "A0&S", slew = 2.5074, load = 0.001, table = "rise_transition", edge = "first", two_edge_ns = 0.114485, single_edge_ns = 0.114485, preconditioned_ns = 0.106527},
    {corner = "fresh_1p08", cell = "sg13g2_mux2_1", related_pin = "A1", output = "X", when = "!A0&S", slew = 2.5074, load = 0.001, table = "fall_transition", edge = "second", two_edge_ns = 0.107291, single_edge_ns = 0.115764, preconditioned_ns = 0.107291},
    {corner = "fresh_1p08", cell = "sg13g2_nand3_1", related_pin = "C", output = "Y", when = "A&B", slew = 2.5074, load = 0.001, table = "fall_transition", edge = "first", two_edge_ns = 0.287468, single_edge_ns = 0.287468, preconditioned_ns = 0.290324},
    {corner = "fresh_1p08", cell = "sg13g2_nand3_1", related_pin = "A", output = "Y", when = "B&C", slew = 2.5074, load = 0.001, table = "cell_rise", edge = "second", two_edge_ns = 0.202282, single_edge_ns = 0.202282, preconditioned_ns = 0.202282},
    {corner = "fresh_1p08", cell = "sg13g2_nor2_2", related_pin = "A", output = "Y", when = "!B", slew = 2.5074, load = 0.3, table = "fall_transition", edge = "first", two_edge_ns = 0.942457, single_edge_ns = 0.942457, preconditioned_ns = 0.94284},
    {corner = "fresh_1p08", cell = "sg13g2_nor2_2", related_pin = "A", output = "Y", when = "!B", slew = 2.5074, load = 0.0234, table = "rise_transition", edge = "second", two_edge_ns = 0.452829, single_edge_ns = 0.45103, preconditioned_ns = 0.452829},
    {corner = "fresh_1p08", cell = "sg13g2_xor2_1", related_pin = "A", output = "X", when = "B", slew = 2.5074, load = 0.0234, table = "fall_transition", edge = "first", two_edge_ns = 0.529584, single_edge_ns = 0.529584, preconditioned_ns = 0.530579},
    {corner = "fresh_1p08", cell = "sg13g2_xor2_1", related_pin = "B", output = "X", when = "A", slew = 2.5074, load = 0.001, table = "rise_transition", edge = "second", two_edge_ns = 0.291039, single_edge_ns = 0.287035, preconditioned_ns = 0.291039},
    {corner = "fresh_1p20", cell = "sg13g2_a21oi_1", related_pin = "B1", output = "Y", when = "A1&!A2", slew = 2.5074, load = 0.001, table = "fall_transition", edge = "first", two_edge_ns = 0.294799, single_edge_ns = 0.294799, preconditioned_ns = 0.287569},
    {corner = "fresh_1p20", cell = "sg13g2_a21oi_1", related_pin = "A1", output = "Y", when = "A2&!B1", slew = 2.5074, load = 0.039, table = "rise_transition", edge = "second", two_edge_ns = 0.659555, single_edge_ns = 0.658541, preconditioned_ns = 0.659555},
    {corner = "fresh_1p20", cell = "sg13g2_mux2_1", related_pin = "A1", output = "X", when = "A0&S", slew = 2.5074, load = 0.001, table = "rise_transition", edge = "first", two_edge_ns = 0.0953785, single_edge_ns = 0.0953785, preconditioned_ns = 0.0890555},
    {corner = "fresh_1p20", cell = "sg13g2_mux2_1", related_pin = "A1", output = "X", when = "!A0&S", slew = 2.5074, load = 0.001, table = "fall_transition", edge = "second", two_edge_ns = 0.0883485, single_edge_ns = 0.094447, preconditioned_ns = 0.0883485},
    {corner = "fresh_1p20", cell = "sg13g2_nand3_1", related_pin = "C", output = "Y", when = "A&B", slew = 2.5074, load = 0.039, table = "fall_transition", edge = "first", two_edge_ns = 0.611667, single_edge_ns = 0.611667, preconditioned_ns = 0.612828},
    {corner = "fresh_1p20", cell = "sg13g2_nand3_1", related_pin = "A", output = "Y", when = "B&C", slew = 2.5074, load = 0.001, table = "cell_rise", edge = "second", two_edge_ns = 0.129903, single_edge_ns = 0.129903, preconditioned_ns = 0.129903},
    {corner = "fresh_1p20", cell = "sg13g2_nor2_2", related_pin = "A", output = "Y", when = "!B", slew = 2.5074, load = 0.3, table = "fall_transition", edge = "first", two_edge_ns = 0.894521, single_edge_ns = 0.894521, preconditioned_ns = 0.894062},
    {corner = "fresh_1p20", cell = "sg13g2_nor2_2", related_pin = "A", output = "Y", when = "!B", slew = 2.5074, load = 0.18, table = "cell_rise", edge = "second", two_edge_ns = 1.24346, single_edge_ns = 1.24427, preconditioned_ns = 1.24346},
    {corner = "fresh_1p20", cell = "sg13g2_xor2_1", related_pin = "A", output = "X", when = "B", slew = 2.5074, load = 0.108, table = "fall_transition", edge = "first", two_edge_ns = 0.901052, single_edge_ns = 0.901052, preconditioned_ns = 0.901876},
    {corner = "fresh_1p20", cell = "sg13g2_xor2_1", related_pin = "B", output = "X", when = "A", slew = 2.5074, load = 0.039, table = "rise_transition", edge = "second", two_edge_ns = 0.661075, single_edge_ns = 0.659975, preconditioned_ns = 0.661075},
]

issue = [
    {when = "!A1&!A2", table = "cell_rise", edge = "second", interpolated_ns = 0.9904763, two_edge_ns = 1.01626, single_edge_ns = 1.01626},
    {when = "!A1&!A2", table = "cell_fall", edge = "first", interpolated_ns = 0.8189816, two_edge_ns = 0.840594, single_edge_ns = 0.840594},
    {when = "!A1&!A2", table = "rise_transition", edge = "second", interpolated_ns = 0.7931842, two_edge_ns = 0.801592, single_edge_ns = 0.801592},
    {when = "!A1&!A2", table = "fall_transition", edge = "first", interpolated_ns = 0.5753725, two_edge_ns = 0.586321, single_edge_ns = 0.586321},
    {when = "!A1&A2", table = "cell_rise", edge = "second", interpolated_ns = 1.117082, two_edge_ns = 1.14423, single_edge_ns = 1.14423},
    {when = "!A1&A2", table = "cell_fall", edge = "first", interpolated_ns = 0.818359, two_edge_ns = 0.840088, single_edge_ns = 0.840088},
    {when = "!A1&A2", table = "rise_transition", edge = "second", interpolated_ns = 0.9275456, two_edge_ns = 0.925691, single_edge_ns = 0.925691},
    {when = "!A1&A2", table = "fall_transition", edge = "first", interpolated_ns = 0.5762448, two_edge_ns = 0.58677, single_edge_ns = 0.58677},
    {when = "A1&!A2", table = "cell_rise", edge = "second", interpolated_ns = 1.127175, two_edge_ns = 1.15414, single_edge_ns = 1.15414},
    {when = "A1&!A2", table = "cell_fall", edge = "first", interpolated_ns = 0.8201245, two_edge_ns = 0.841827, single_edge_ns = 0.841827},
    {when = "A1&!A2", table = "rise_transition", edge = "second", interpolated_ns = 0.9316647, two_edge_ns = 0.929389, single_edge_ns = 0.929389},
    {when = "A1&!A2", table = "fall_transition", edge = "first", interpolated_ns = 0.5822874, two_edge_ns = 0.592721, single_edge_ns = 0.592721},
]

gate = [
    {corner = "fresh_1p08", cell = "sg13g2_mux2_1", related_pin = "S", when = "A0&!A1", net = "net6", slew = 2.5074, load = 0.001, dc_before_v = 2.0652e-07, dc_after_v = 1.08, transient_before_v = 2.0652e-07, transient_after_v = 1.07993},
    {corner = "fresh_1p08", cell = "sg13g2_mux2_1", related_pin = "A0", when = "!A1&!S", net = "sb", slew = 2.5074, load = 0.001, dc_before_v = 1.08, dc_after_v = 1.08, transient_before_v = 1.08, transient_after_v = 1.07999},
    {corner = "fresh_1p08", cell = "sg13g2_xor2_1", related_pin = "A", when = "!B", net = "net1", slew = 2.5074, load = 0.001, dc_before_v = 1.08, dc_after_v = 7.28239e-08, transient_before_v = 1.08, transient_after_v = 2.58848e-05},
    {corner = "fresh_1p20", cell = "sg13g2_mux2_1", related_pin = "S", when = "A0&!A1", net = "net6", slew = 2.5074, load = 0.001, dc_before_v = 2.16816e-07, dc_after_v = 1.2, transient_before_v = 2.16816e-07, transient_after_v = 1.19995},
    {corner = "fresh_1p20", cell = "sg13g2_mux2_1", related_pin = "A0", when = "!A1&!S", net = "sb", slew = 2.5074, load = 0.001, dc_before_v = 1.2, dc_after_v = 1.2, transient_before_v = 1.2, transient_after_v = 1.19999},
    {corner = "fresh_1p20", cell = "sg13g2_xor2_1", related_pin = "A", when = "!B", net = "net1", slew = 2.5074, load = 0.001, dc_before_v = 1.2, dc_after_v = 7.62267e-08, transient_before_v = 1.2, transient_after_v = 2.25306e-05},
]
