// Logic and link model around the characterised blocks
#pragma once

#include <cstddef>
#include <vector>

#include "blocks.hpp"
#include "eye.hpp"
#include "lane_deck.hpp"
#include "route.hpp"

namespace truce {

// False in a build without the link model and the Verilated logic
bool link_built();

struct LogicRun {
    LaneSettings settings;                 // what the logic's registers hold after training
    std::vector<std::vector<int>> words;   // d[15:0] of the logic's PRBS7, d0 first
};

// Bring up the logic on the model (trim against the characterised sense currents), train the
// FFE on the route unless told to keep the preset, write the taps into the logic and read them
// back, then record its words
LogicRun logic_on_model(const model::Blocks& blocks, const Route& route, bool short_mode, std::size_t words,
                        bool trained = true);

// Trained and preset eyes at 1e-12 on both routes and a PRBS31 run, printed as figures
void model_figures(const model::Blocks& blocks, const Route& long_route, const Route& short_route);

// Far-end differential voltage of the model for the given bits, t = 0 at the edge selecting bit 0
Waveform model_far_end(const model::Blocks& blocks, const Route& route, const std::vector<int>& bits,
                       const LaneSettings& settings, double step);

}  // namespace truce
