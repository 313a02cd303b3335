// ngspice raw files
#include "raw.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstring>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace truce {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string& text)
{
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

// i(vx) and vx#branch name the same current
std::string canonical(const std::string& name)
{
    std::string text = lower(name);
    const std::string branch = "#branch";
    if (text.size() > branch.size() && text.compare(text.size() - branch.size(), branch.size(), branch) == 0)
        return "i(" + text.substr(0, text.size() - branch.size()) + ")";
    return text;
}

long parse_count(const std::string& value, const std::string& what, const std::string& path)
{
    std::size_t used = 0;
    long count = -1;
    try {
        count = std::stol(value, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || trim(value.substr(used)).size() != 0 || count < 0)
        throw std::runtime_error(path + ": garbled " + what + " '" + value + "'");
    return count;
}

std::size_t find_vector(const RawPlot& plot, const std::string& wanted)
{
    std::string key = canonical(wanted);
    for (std::size_t i = 0; i < plot.variables.size(); ++i)
        if (canonical(plot.variables[i]) == key)
            return i;
    throw std::runtime_error("vector " + wanted + " is missing from the raw file");
}

// One plot from its header to the end of its data, or false at the end of the file
bool read_plot(std::istream& in, const std::string& path, RawPlot& plot)
{
    plot = RawPlot{};
    long variables = -1;
    long points = -1;
    bool complex = false;
    bool seen_header = false;

    // Read the header lines up to the data keyword
    std::string line;
    while (std::getline(in, line)) {
        line = trim(line);
        if (line.empty())
            continue;
        auto colon = line.find(':');
        if (colon == std::string::npos)
            throw std::runtime_error(path + ": garbled header line '" + line + "'");
        std::string key = lower(trim(line.substr(0, colon)));
        std::string value = trim(line.substr(colon + 1));
        seen_header = true;

        if (key == "plotname")
            plot.name = value;
        else if (key == "flags")
            complex = lower(value).find("complex") != std::string::npos;
        else if (key == "no. variables")
            variables = parse_count(value, "variable count", path);
        else if (key == "no. points")
            points = parse_count(value, "point count", path);
        else if (key == "variables") {
            if (variables <= 0)
                throw std::runtime_error(path + ": variable list before its count");
            for (long i = 0; i < variables; ++i) {
                if (!std::getline(in, line))
                    throw std::runtime_error(path + ": variable list is cut short");
                std::istringstream fields(line);
                long index = -1;
                std::string name;
                if (!(fields >> index >> name) || index != i)
                    throw std::runtime_error(path + ": garbled variable line '" + trim(line) + "'");
                plot.variables.push_back(name);
            }
        } else if (key == "binary" || key == "values") {
            if (!seen_header || variables <= 0 || points < 0 ||
                static_cast<long>(plot.variables.size()) != variables)
                throw std::runtime_error(path + ": data before a complete header");

            plot.columns.assign(variables, std::vector<double>(points));
            if (complex)
                plot.imaginary.assign(variables, std::vector<double>(points));
            const long parts = complex ? 2 : 1;
            if (key == "binary") {
                std::vector<double> row(variables * parts);
                for (long p = 0; p < points; ++p) {
                    in.read(reinterpret_cast<char*>(row.data()),
                            static_cast<std::streamsize>(row.size() * sizeof(double)));
                    if (!in)
                        throw std::runtime_error(path + ": binary data cut short at point " + std::to_string(p));
                    for (long v = 0; v < variables; ++v) {
                        plot.columns[v][p] = row[v * parts];
                        if (complex)
                            plot.imaginary[v][p] = row[v * parts + 1];
                    }
                }
            } else {
                for (long p = 0; p < points; ++p) {
                    long index = -1;
                    if (!(in >> index) || index != p)
                        throw std::runtime_error(path + ": ASCII data garbled at point " + std::to_string(p));
                    for (long v = 0; v < variables; ++v) {
                        if (!complex) {
                            if (!(in >> plot.columns[v][p]))
                                throw std::runtime_error(path + ": ASCII data garbled at point " + std::to_string(p));
                            continue;
                        }
                        std::string pair;
                        double re = 0.0, im = 0.0;
                        char comma = 0;
                        if (!(in >> pair))
                            throw std::runtime_error(path + ": ASCII data garbled at point " + std::to_string(p));
                        std::istringstream fields(pair);
                        if (!(fields >> re >> comma >> im) || comma != ',')
                            throw std::runtime_error(path + ": garbled complex value '" + pair + "'");
                        plot.columns[v][p] = re;
                        plot.imaginary[v][p] = im;
                    }
                }
                // Leave the stream at the start of the next line
                std::getline(in, line);
            }

            for (const auto* part : {&plot.columns, &plot.imaginary})
                for (const auto& column : *part)
                    for (double value : column)
                        if (!std::isfinite(value))
                            throw std::runtime_error(path + ": non-finite value in the data");
            return true;
        }
    }
    if (seen_header)
        throw std::runtime_error(path + ": plot '" + plot.name + "' has no data section");
    return false;
}

}  // namespace

const std::vector<double>& RawPlot::vector(const std::string& wanted) const
{
    return columns[find_vector(*this, wanted)];
}

std::vector<std::complex<double>> RawPlot::complex_vector(const std::string& wanted) const
{
    std::size_t index = find_vector(*this, wanted);
    std::vector<std::complex<double>> values(columns[index].size());
    for (std::size_t p = 0; p < values.size(); ++p)
        values[p] = {columns[index][p], complex() ? imaginary[index][p] : 0.0};
    return values;
}

RawPlot read_raw(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error("cannot open raw file " + path);

    RawPlot plot;
    if (!read_plot(in, path, plot))
        throw std::runtime_error(path + ": no data section");
    if (plot.complex())
        throw std::runtime_error(path + ": complex data where a transient was expected");

    // Check the time axis
    if (lower(plot.variables[0]) != "time")
        throw std::runtime_error(path + ": first variable is not time");
    const auto& time = plot.columns[0];
    for (std::size_t p = 1; p < time.size(); ++p)
        if (!(time[p] >= time[p - 1]))
            throw std::runtime_error(path + ": time does not increase");
    return plot;
}

std::vector<RawPlot> read_raw_plots(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error("cannot open raw file " + path);

    std::vector<RawPlot> plots;
    RawPlot plot;
    while (read_plot(in, path, plot))
        plots.push_back(std::move(plot));
    if (plots.empty())
        throw std::runtime_error(path + ": no data section");
    return plots;
}

}  // namespace truce
