// Loop circuit of one unit
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace truce::trim {

// The netlist with only the parts that the trim loop of one unit can reach: the other units' legs
// and the other cells of the output array are left out, every unit's sense switch stays on sns,
// and capacitors that would be left on a net with nothing else are dropped with it.
std::string loop_netlist(const std::string& netlist, int unit);

// Vectors of the drawn mismatch of every kit device that a subcircuit of the netlist holds, for
// each (subcircuit, top-level instance) pair: a transistor's delvto, a resistor's two sections, a
// MIM capacitor's value
std::vector<std::string> mismatch_vectors(const std::string& netlist,
                                          const std::vector<std::pair<std::string, std::string>>& placed);

}  // namespace truce::trim
