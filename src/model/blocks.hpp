// Block figures for the link model
#pragma once

#include <array>
#include <complex>
#include <string>
#include <vector>

#include "settings.hpp"

namespace truce::model {

constexpr int fine_count = cell_count - unit_count;
constexpr int scale_count = 1 + fine_count;   // unit cell, then 1/2 to 1/32

// Differential pad voltage (padp - padn) of one cell scale after its stream
// edge, the cell alone on main with sign 0. t = 0 is the ck edge at the lane's
// clock pin that selects the edge in the final mux; sample 0 is the settled
// level before the edge. Units are measured at edge_code.
struct EdgeResponse {
    double step = 0.0;
    std::vector<double> rise;    // stream 0 to 1
    std::vector<double> fall;    // stream 1 to 0
};

// Figures of the corner's blocks, from the characterisation decks. The edge
// runs load the pads with the array's own terminations, pad_farads a pad and
// load_ohms across the pair in place of the route.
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
    std::array<EdgeResponse, scale_count> edge{};

    // Differential impedance into the array's pad pair, mission state with data held, no pads
    std::vector<double> frequency;
    std::vector<std::complex<double>> array_impedance;
};

}  // namespace truce::model
