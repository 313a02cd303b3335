// Stream check inside the lane
#pragma once

#include <array>
#include <cstddef>
#include <string>
#include <vector>

#include "eye.hpp"
#include "raw.hpp"

namespace truce {

// Bit 0 of a word leaves main this many UIs after the bank clock's rising edge on the ck edge that
// raises ckpar to take the word.
constexpr int main_latency_ui = 23;

// Streams in the order pre, main, post, post2, and the UIs by which each lags main
constexpr std::size_t stream_count = 4;
constexpr std::array<int, stream_count> stream_lag_ui = {-1, 0, 1, 2};

using StreamNames = std::array<std::string, stream_count>;

// Vector names in the raw file
struct StreamNodes {
    std::string clock;          // the latch bank's ck
    std::string ckpar;
    std::string even, odd;      // e and o from the tree
    StreamNames low_inputs;     // mux inputs that may move only while the clock is low
    StreamNames high_inputs;    // mux inputs that may move only while the clock is high
    StreamNames streams;
    StreamNames complements;
};

// Nodes of the lane deck's xlane
StreamNodes lane_stream_nodes();

// The nodes as a list for a .save line, ckpar left out
std::string save_list(const StreamNodes& nodes);

struct StreamWaves {
    Waveform clock, ckpar, even, odd;
    std::array<Waveform, stream_count> low_inputs, high_inputs, streams, complements;
};

StreamWaves read_stream_waves(const RawPlot& plot, const StreamNodes& nodes);

struct StreamSetup {
    double threshold = 0.9;
    double unit_interval = 1.0 / 3e9;
    double first_launch = 0.0;   // word 0 at the lane's d pins
    double settled = 0.0;        // crossings before this are not timed
    double compare_start = 0.0;  // every sample of a compared bit lies in [compare_start, compare_end]
    double compare_end = 0.0;
};

struct StreamResult {
    std::array<std::size_t, stream_count> errors{};
    std::size_t bits = 0;                  // fewest compared on any stream
    std::size_t main_errors_shifted = 0;   // main against the bits one UI late, many unless the check is blind
    double setup_bank = 0.0;               // seconds, worst of e and o
    double hold_bank = 0.0;
    double setup_mux = 0.0;                // seconds, worst of the eight mux inputs
    double hold_mux = 0.0;
    double anchor = 0.0;                   // bank clock edge that raises ckpar to take word 0
    std::array<double, stream_count> delay{};   // of each stream after the bank clock's rising edge, modulo a UI
};

StreamResult measure_streams(const StreamWaves& waves, const std::vector<int>& sent, const StreamSetup& setup);

}  // namespace truce
