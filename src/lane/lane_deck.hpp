// Lane transient deck
#pragma once

#include <cstddef>
#include <ostream>
#include <string>
#include <vector>

#include "settings.hpp"

namespace truce {

constexpr double ck_period = 1.0 / 1.5e9;
constexpr double unit_interval = ck_period / 2.0;
constexpr double word_period = 8.0 * ck_period;
constexpr double bit_rate = 3e9;

// ckpar rises on this ck rising edge after div_rst falls (1 = the first one)
// The divide-by-4 and divide-by-8 stages toggle on falling edges of the stage before, so it is the fourth.
constexpr int ckpar_first_edge = 4;
// ck at the bench to ckpar at the lane port, a typical-corner estimate
constexpr double ckpar_delay = 420e-12;

enum class Mode { long_route, short_route };

// Register state that the lane's static ports carry
struct LaneSettings {
    Taps taps = long_preset();
    TrimCodes codes = {reset_code, reset_code, reset_code, reset_code, reset_code, reset_code, reset_code};
    bool short_mode = false;
};

// Preset taps of a mode, every unit at the reset code
LaneSettings preset_settings(Mode mode);

// One cell's tap as a user writes it: CELL=TAP with TAP one of off, pre, main, post and post2, and a
// trailing '-' for a set sign (11=post2-)
struct CellSetting {
    int cell = 0;
    CellTap tap;
};
CellSetting parse_cell_setting(const std::string& text);

struct LaneTiming {
    double div_rst_fall;   // start of the 100 ps div_rst ramp
    double ckpar_rise;     // expected first rising edge of ckpar
    double first_launch;   // word 0, half a ckpar period after ckpar rises
    double rst_fall;
    double compare_start;  // compared bit 0 at phase 0
    double energy_end;     // end of the whole PRBS7 periods after compare_start
    double stop;
    std::size_t words;
};

// A start offset, a whole number of ckpar periods, delays every event for a power-up from zero
LaneTiming lane_timing(std::size_t bits, double route_delay, double start = 0.0);

// Lower-case copy of a SPICE name
std::string lowercase(std::string text);

// Time as SPICE text in picoseconds
std::string spice_time(double t);

// Pad and ESD capacitance, the route subcircuit and the 100 ohm far end
void write_far_end(std::ostream& out);

// Ports of a subcircuit in order, from a SPICE file
std::vector<std::string> subckt_ports(const std::string& path, const std::string& subckt);

struct LaneDeck {
    std::string header;
    std::string netlist;
    std::vector<std::string> level_files;
    std::string route_network;     // ".subckt route inp inn outp outn ref"
    std::vector<std::string> lane_ports;
    Mode mode = Mode::long_route;
    LaneSettings settings = preset_settings(Mode::long_route);
    std::vector<std::vector<int>> words;
    LaneTiming timing{};
    // Cap the step at 20 ps. A 40 ps cap took 13 to 17 % fewer Newton iterations at tt and ss, but 30 %
    // more at ff, the costliest corner.
    double max_step = 20e-12;
    // .ic lines of the bias and output stage; when given, the run starts from them without an operating point
    std::string start_conditions;
    // Ramped vdd and iref sources in place of the fixed ones, for a power-up from zero
    std::string power_up_sources;
};

// Static level of a control port (taps, signs, trims, enables)
bool control_high(const std::string& port, const LaneSettings& settings);
bool control_high(const std::string& port, Mode mode);

void write_lane_deck(std::ostream& out, const LaneDeck& deck);

}  // namespace truce
