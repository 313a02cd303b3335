// Output stage network of the current and trim decks
#pragma once

#include <ostream>

namespace truce {

struct OutputNetwork {
    double vdd = 1.8;
    // The trim bench feeds the terminations from their own supply, so the pads' current can be read alone
    bool array_supply = false;
    // Unit ac currents into padp and out of padn, for the array's impedance
    bool ac_sources = false;
    double pad_farads = 200e-15;
    double load_ohms = 100.0;
};

// Supplies, bias, sources with a meter on every drain, array, comparator, pads and load. The decks
// drive bias_en, trim_en, cmp_ck, ref_offset0, ref_offset1 and every gp, gn, cen, sense and trim port.
void write_output_network(std::ostream& out, const OutputNetwork& network);

}  // namespace truce
