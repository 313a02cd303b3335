// Block characterisation for the link model
#pragma once

#include <array>
#include <ostream>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "lane_deck.hpp"
#include "power_up.hpp"
#include "raw.hpp"

namespace truce {

struct CharacterisationDeck {
    std::string header;
    std::string netlist;
    std::string wire_loads;
    double vdd = 1.8;
    std::string raw = "currents.raw";
    std::array<std::string, cell_count> scales{};   // predriver scale of each cell in the lane
    std::string lane_file;                          // lane level, whose output stage the edge deck copies
    LaneSettings mission = preset_settings(Mode::long_route);   // taps and codes of the edge deck's cells
    std::vector<NodeVoltage> start;   // power-up deck's voltages at the mission settings, for the edge deck
    std::vector<NodeVoltage> front_end;   // the front end's operating point at the pattern's start
};

// Predriver scale of every cell, as the lane level places them
std::array<std::string, cell_count> predriver_scales(const std::string& lane_path);

// Plots of the current deck: the mission sweep over codes, the ac run, one trim sweep a unit, then
// the reference cell through its offset legs
constexpr std::size_t impedance_plot = 1;
constexpr std::size_t offset_plot = 2 + unit_count;
constexpr std::size_t current_plots = 3 + unit_count;

// Design currents of the reference cell's offset legs, 0.5 and 1 % of its 2 mA
constexpr std::array<double, 2> offset_design = {10e-6, 20e-6};
constexpr int offset_count = static_cast<int>(offset_design.size());

// Pattern of the edge deck, one bit a UI from the ck falling edge first_edge. Each
// kind of edge is read at a bit change of its own, and an edge after a change
// follows a change of the other kind, whose own record comes from its clean
// change.
struct EdgePlan {
    std::vector<int> bits;
    double first_edge = 0.0;   // nominal ck falling edge that selects bit 0
    int rise = 0;              // bit changes: 0 0 1
    int fall = 0;              // 1 1 0
    int rise_after_fall = 0;   // 1 0 1
    int fall_after_rise = 0;   // 0 1 0
    double stop = 0.0;
    double step = 0.0;         // sample step of the records
    std::size_t samples = 0;   // of each record, from its selecting ck edge
};
EdgePlan edge_plan();

// Code sweeps and the ac run, written into one raw file with appendwrite
void write_current_deck(std::ostream& out, const CharacterisationDeck& deck);

// Four final muxes, the twelve predrivers on the mission taps and the lane's output stage, under
// the plan's pattern
void write_edge_deck(std::ostream& out, const CharacterisationDeck& deck, const EdgePlan& plan);

// The edge deck's supplies, clock buffer, final muxes and predrivers alone, for their operating point
// at the pattern's start
void write_front_end_deck(std::ostream& out, const CharacterisationDeck& deck, const EdgePlan& plan);

// Voltages of the front end's nodes from its operating point, without the nets that the output stage
// starts from its own power-up deck
std::vector<NodeVoltage> front_end_voltages(const RawPlot& plot);

// Fill the currents, resistors and impedance from the plots of the current deck
void read_currents(const std::vector<RawPlot>& plots, model::Blocks& blocks);

// Fill a unit's edge responses from the transient of the edge deck. The currents must be read first,
// because they weigh the cells of the mission taps whose edges the pads sum.
void read_edges(const RawPlot& plot, double vdd, const EdgePlan& plan, const Taps& mission, model::Blocks& blocks);

// Time after the selecting ck edge at which a record first crosses halfway between its ends
double half_swing(const std::vector<double>& record, double step);

}  // namespace truce
