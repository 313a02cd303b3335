// Bias power-up deck
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "eye.hpp"
#include "lane_deck.hpp"
#include "raw.hpp"

namespace truce {

// Supply and reference brought up from zero
struct PowerUpRamp {
    double start = 1e-9;
    double vdd_rise = 10e-9;
    double iref_rise = 10e-9;
    double supply_ohms = 0.1;
    double iref = 100e-6;
    double iref_ohms = 1e6;
};

// Write the ramped vdd and iref sources (vsupply, iiref, vmeter_iref)
void write_power_up_sources(std::ostream& out, const PowerUpRamp& ramp);

// Instances of the lane's output stage and trim comparator, copied from the lane subcircuit
extern const std::vector<std::string> power_up_instances;

struct PowerUpDeck {
    std::string header;
    std::string netlist;
    std::string wire_loads;
    std::string lane_file;        // circuits/lane.spice
    std::string route_network;
    LaneSettings settings = preset_settings(Mode::long_route);
    PowerUpRamp ramp;
    double stop = 400e-9;
    double max_step = 0.5e-9;
};

// Instance lines of a subcircuit's body, continuation lines joined
std::vector<std::string> subckt_instances(const std::string& path, const std::string& subckt,
                                          const std::vector<std::string>& names);

void write_power_up_deck(std::ostream& out, const PowerUpDeck& deck);

// The lane's output stage and trim comparator as a subcircuit of their own, under the lane's instance
// and net names. Its ports are the lane ports that those instances use, in the lane's order, then the
// switch gates and cascode enables of every cell (gp0 to gp11, gn0 to gn11, cen0 to cen11), which
// are returned in the same order.
std::vector<std::string> write_output_stage(std::ostream& out, const std::string& lane_file, const std::string& name);

// Time from `from` until the wave stays within tolerance * |final| of its final value
double settle_time(const Waveform& wave, double from, double tolerance);

struct NodeVoltage {
    std::string node;
    double volts = 0.0;
};

// Final voltages of the nodes that the lane deck shares with the power-up deck
std::vector<NodeVoltage> start_voltages(const RawPlot& plot, const std::vector<std::string>& lane_ports);

void write_initial_conditions(std::ostream& out, const std::vector<NodeVoltage>& voltages);

}  // namespace truce
