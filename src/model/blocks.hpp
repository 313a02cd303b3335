// Block figures for the link model
#pragma once

#include <array>
#include <complex>
#include <string>
#include <vector>

#include "settings.hpp"

namespace truce::model {

constexpr int fine_count = cell_count - unit_count;

// Differential pad voltage (padp - padn) of a unit cell after its stream edge,
// on main with sign 0, while the other cells of the mission preset switch with
// their own streams. t = 0 is the ck edge at the lane's clock pin that selects
// the edge in the final mux; sample 0 is the level before the edge. A rise or a
// fall that follows a change of the data one UI earlier takes its own response,
// because the driver then swings between the ends of its range and its current
// moves earlier.
struct EdgeResponse {
    double step = 0.0;
    std::vector<double> rise;              // stream 0 to 1 after two equal bits
    std::vector<double> fall;              // stream 1 to 0 after two equal bits
    std::vector<double> rise_after_fall;   // 1 0 1
    std::vector<double> fall_after_rise;   // 0 1 0
};

// Figures of the corner's blocks, from the characterisation decks. The edge
// runs load the pads with the array's own terminations, pad_farads a pad and
// load_ohms across the pair in place of the route. A fine cell takes the unit's
// edges scaled by its current.
struct Blocks {
    std::string corner;
    double vdd = 0.0;
    double temp = 0.0;

    // Mission path, A
    std::array<std::array<double, code_count>, unit_count> unit_current{};
    std::array<double, fine_count> fine_current{};

    // Trim path: each unit into the sense resistor, the reference cell into its resistor
    std::array<std::array<double, code_count>, unit_count> sense_current{};
    double reference_current = 0.0;
    std::array<double, 2> offset_current{};   // the reference cell's 10 uA and 20 uA offset legs
    double sense_ohms = 0.0;
    double reference_ohms = 0.0;

    int edge_code = reset_code;
    double pad_farads = 200e-15;
    double load_ohms = 100.0;
    EdgeResponse edge;

    // Differential impedance into the array's pad pair, mission state with data held, no pads
    std::vector<double> frequency;
    std::vector<std::complex<double>> array_impedance;
};

// Current of a cell against a unit at the edge code: a unit at its trim code
// against its own edge-code current, a fine cell against the mean unit
inline double current_weight(const Blocks& blocks, int cell, int code)
{
    if (cell < unit_count)
        return blocks.unit_current[cell][code] / blocks.unit_current[cell][blocks.edge_code];
    double unit = 0.0;
    for (int u = 0; u < unit_count; ++u)
        unit += blocks.unit_current[u][blocks.edge_code];
    return blocks.fine_current[cell - unit_count] * unit_count / unit;
}

}  // namespace truce::model
