// ngspice raw files
#pragma once

#include <complex>
#include <string>
#include <vector>

namespace truce {

struct RawPlot {
    std::string name;
    std::vector<std::string> variables;
    std::vector<std::vector<double>> columns;   // real parts
    std::vector<std::vector<double>> imaginary; // empty in a real plot

    bool complex() const { return !imaginary.empty(); }

    // Look up by name, accepting i(vx) for vx#branch and ignoring case
    const std::vector<double>& vector(const std::string& wanted) const;
    std::vector<std::complex<double>> complex_vector(const std::string& wanted) const;
};

// First real transient plot of a binary or ASCII raw file
RawPlot read_raw(const std::string& path);

// Every plot of a raw file in order (op, ac, tran; written with appendwrite)
std::vector<RawPlot> read_raw_plots(const std::string& path);

}  // namespace truce
