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
};

// Operating points of the current deck, in the order it writes them
struct CurrentCase {
    bool sense = false;   // trim state with the unit's sense bit set, else mission state
    int unit = -1;        // unit under trim; -1 in mission state, where every unit is at code
    int code = reset_code;
};
std::vector<CurrentCase> current_cases();

// Plot of the ac run, between the mission and the trim cases
constexpr std::size_t impedance_plot = code_count;

// Cells measured by the edge deck, one output stage each
constexpr std::array<int, model::scale_count> edge_cells = {0, 7, 8, 9, 10, 11};

// Stream of each copy: the long preset's selections with the cells under test on main
std::vector<int> edge_groups();

struct EdgePlan {
    double rise_edge = 0.0;   // nominal ck falling edge that selects the rising stream
    double fall_edge = 0.0;
    double stop = 0.0;
    double step = 0.0;        // sample step of the responses
    std::size_t samples = 0;
};
EdgePlan edge_plan();

// Op loop over codes and the ac run, written into raw with appendwrite
void write_current_deck(std::ostream& out, const CharacterisationDeck& deck);

// Final muxes with their twelve predrivers, and six output stages, on one clock
void write_edge_deck(std::ostream& out, const CharacterisationDeck& deck, const EdgePlan& plan);

// Fill the currents, resistors and impedance from the plots of the current deck
void read_currents(const std::vector<RawPlot>& plots, model::Blocks& blocks);

// Fill the edge responses from the transient of the edge deck
void read_edges(const RawPlot& plot, double vdd, const EdgePlan& plan, model::Blocks& blocks);

}  // namespace truce
