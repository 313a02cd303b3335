// ngspice raw files
#pragma once

#include <string>
#include <vector>

namespace truce {

struct RawPlot {
    std::string name;
    std::vector<std::string> variables;
    std::vector<std::vector<double>> columns;

    // Look up by name, accepting i(vx) for vx#branch and ignoring case
    const std::vector<double>& vector(const std::string& wanted) const;
};

// First real transient plot of a binary or ASCII raw file
RawPlot read_raw(const std::string& path);

}  // namespace truce
