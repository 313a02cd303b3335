// Block characterisation for the link model
#pragma once

#include <array>
#include <ostream>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "raw.hpp"

namespace truce {

struct CharacterisationDeck {
    std::string header;
    std::string netlist;
    std::string wire_loads;
    double vdd = 1.8;
    std::string raw = "currents.raw";
    std::array<std::string, cell_count> scales{};   // predriver scale of each cell in the lane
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

// Cells measured by the edge deck, one output stage each
constexpr std::array<int, model::scale_count> edge_cells = {0, 7, 8, 9, 10, 11};

struct EdgePlan {
    double rise_edge = 0.0;   // nominal ck falling edge that selects the rising stream
    double fall_edge = 0.0;
    double stop = 0.0;
    double step = 0.0;        // sample step of the responses
    std::size_t samples = 0;
};
EdgePlan edge_plan();

// Code sweeps and the ac run, written into one raw file with appendwrite
void write_current_deck(std::ostream& out, const CharacterisationDeck& deck);

// One final mux with its twelve predrivers, and an output stage for each cell under test
void write_edge_deck(std::ostream& out, const CharacterisationDeck& deck, const EdgePlan& plan);

// Fill the currents, resistors and impedance from the plots of the current deck
void read_currents(const std::vector<RawPlot>& plots, model::Blocks& blocks);

// Fill the edge responses from the transient of the edge deck
void read_edges(const RawPlot& plot, double vdd, const EdgePlan& plan, model::Blocks& blocks);

}  // namespace truce
