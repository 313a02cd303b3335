// Bias power-up deck
#include "power_up.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace truce {

const std::vector<std::string> power_up_instances = {"xbias",  "xwl_bias", "xsources", "xwl_sources",
                                                     "xarray", "xcomp",    "xwl_comp"};

namespace {

std::vector<std::string> fields(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string word; in >> word;)
        words.push_back(word);
    return words;
}

// Nets of an instance line: every field between the name and the subcircuit, parameters left out
std::vector<std::string> instance_nets(const std::string& line)
{
    std::vector<std::string> words;
    for (const auto& word : fields(line))
        if (word.find('=') == std::string::npos)
            words.push_back(lowercase(word));
    if (words.size() < 3)
        throw std::runtime_error("garbled instance line '" + line + "'");
    return {words.begin() + 1, words.end() - 1};
}

int cell_number(const std::string& net, const std::string& prefix)
{
    if (net.rfind(prefix, 0) != 0 || net.size() == prefix.size())
        return -1;
    for (std::size_t i = prefix.size(); i < net.size(); ++i)
        if (!std::isdigit(static_cast<unsigned char>(net[i])))
            return -1;
    return std::stoi(net.substr(prefix.size()));
}

bool cell_on(int cell, const LaneSettings& settings)
{
    std::string index = std::to_string(cell);
    return control_high("pre" + index, settings) || control_high("main" + index, settings) ||
           control_high("post" + index, settings) || control_high("post2_" + index, settings);
}

// Node name of a raw vector, or empty for a current or the time axis
std::string node_name(const std::string& variable)
{
    std::string name = lowercase(variable);
    if (name.size() > 3 && name.compare(0, 2, "v(") == 0 && name.back() == ')')
        return name.substr(2, name.size() - 3);
    if (name == "time" || name.find('#') != std::string::npos || name.find('(') != std::string::npos)
        return "";
    return name;
}

}  // namespace

void write_power_up_sources(std::ostream& out, const PowerUpRamp& ramp)
{
    if (!(ramp.start >= 0.0 && ramp.vdd_rise > 0.0 && ramp.iref_rise > 0.0 && ramp.supply_ohms > 0.0 &&
          ramp.iref > 0.0 && ramp.iref_ohms > 0.0))
        throw std::invalid_argument("a power-up ramp needs finite edges and real source impedances");
    out << "vsupply vdd_src 0 pwl(0 0 " << spice_time(ramp.start) << " 0 " << spice_time(ramp.start + ramp.vdd_rise)
        << " {vdd})\n";
    out << "rsupply vdd_src vdd " << ramp.supply_ohms << "\n";
    out << "iiref 0 iref_src pwl(0 0 " << spice_time(ramp.start) << " 0 " << spice_time(ramp.start + ramp.iref_rise)
        << ' ' << ramp.iref << ")\n";
    out << "riref iref_src 0 " << ramp.iref_ohms << "\n";
    out << "vmeter_iref iref_src iref 0\n";
}

std::vector<std::string> subckt_instances(const std::string& path, const std::string& subckt,
                                          const std::vector<std::string>& names)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open " + path);

    // Collect the subcircuit's instance lines with their continuations
    std::vector<std::string> lines;
    bool inside = false;
    for (std::string line; std::getline(in, line);) {
        auto words = fields(line);
        if (words.empty() || words[0][0] == '*')
            continue;
        std::string first = lowercase(words[0]);
        if (!inside) {
            inside = first == ".subckt" && words.size() > 1 && lowercase(words[1]) == lowercase(subckt);
            continue;
        }
        if (first == ".ends")
            break;
        if (first[0] == '+' && !lines.empty())
            lines.back() += ' ' + line.substr(line.find('+') + 1);
        else
            lines.push_back(line);
    }
    if (!inside)
        throw std::runtime_error(path + " holds no subcircuit " + subckt);

    // Keep the wanted ones in the order asked
    std::vector<std::string> found;
    for (const auto& name : names) {
        auto match = std::find_if(lines.begin(), lines.end(),
                                  [&](const std::string& line) { return lowercase(fields(line)[0]) == lowercase(name); });
        if (match == lines.end())
            throw std::runtime_error("subcircuit " + subckt + " in " + path + " has no instance " + name);
        found.push_back(*match);
    }
    return found;
}

void write_power_up_deck(std::ostream& out, const PowerUpDeck& deck)
{
    if (!(deck.stop > deck.ramp.start + std::max(deck.ramp.vdd_rise, deck.ramp.iref_rise)) || !(deck.max_step > 0.0))
        throw std::invalid_argument("the power-up deck stops before its ramps end");
    auto instances = subckt_instances(deck.lane_file, "lane", power_up_instances);
    auto lane_ports = subckt_ports(deck.lane_file, "lane");
    const std::set<std::string> port_set(lane_ports.begin(), lane_ports.end());

    // Split the instances' nets into lane ports, in the lane's order, and inner nets
    std::set<std::string> used;
    std::set<std::string> inner;
    for (const auto& line : instances)
        for (const auto& net : instance_nets(line))
            (port_set.count(net) ? used : inner).insert(net);
    std::vector<std::string> ports;
    for (const auto& port : lane_ports)
        if (used.count(port))
            ports.push_back(port);
    for (const char* needed : {"vdd", "vss", "iref", "bias_en", "padp", "padn"})
        if (!used.count(needed))
            throw std::runtime_error(std::string("the lane's output stage has no port ") + needed);

    out << "* Truce bias power-up, " << (deck.settings.short_mode ? "short" : "long") << "-route mode\n\n";
    out << ".include " << deck.header << "\n";
    out << ".include " << deck.netlist << "\n";
    out << ".include " << deck.wire_loads << "\n";
    out << "\n" << deck.route_network << "\n";

    // Output stage under the lane's own instance and net names
    out << ".subckt lane_output";
    for (const auto& port : ports)
        out << ' ' << port;
    out << "\n";
    for (const auto& line : instances)
        out << line << "\n";

    // Predriver outputs held as under rst
    // A cell of negative sign steers to padn while the streams stand still, so the pads and route
    // start at the level that the lane holds until its data arrive.
    for (const auto& net : inner) {
        int cell = -1;
        const char* level = nullptr;
        auto side = [&](bool to_padp) {
            bool on = cell_on(cell, deck.settings);
            bool negative = control_high("sign" + std::to_string(cell), deck.settings);
            return on && negative != to_padp ? "vdd" : "vss";
        };
        if ((cell = cell_number(net, "gp")) >= 0)
            level = side(true);
        else if ((cell = cell_number(net, "gn")) >= 0)
            level = side(false);
        else if ((cell = cell_number(net, "cen")) >= 0)
            level = cell_on(cell, deck.settings) ? "vdd" : "vss";
        if (level)
            out << "r" << net << ' ' << level << ' ' << net << " 1k\n";
    }
    out << ".ends lane_output\n\n";

    out << "xlane";
    for (const auto& port : ports)
        out << ' ' << (port == "vss" ? "0" : port);
    out << " lane_output\n\n";

    // Supply and reference from zero
    write_power_up_sources(out, deck.ramp);
    out << "\n";

    // Static controls from the ramping supply
    const std::set<std::string> driven = {"vdd", "vss", "iref", "padp", "padn", "cmp_done", "cmp_out"};
    for (const auto& port : ports)
        if (!driven.count(port))
            out << "r" << port << ' ' << (control_high(port, deck.settings) ? "vdd" : "0") << ' ' << port
                << " 1k\n";
    out << "\n";

    // Pads, route and far end
    write_far_end(out);

    // Every node is saved, because each one the lane deck shares starts that deck.
    // Every node starts at zero with the sources, so no operating point is sought.
    out << ".options method=gear klu gminsteps=0\n";
    out << ".tran 10p " << spice_time(deck.stop) << " 0 " << spice_time(deck.max_step) << " uic\n";
    out << ".end\n";
}

std::vector<std::string> write_output_stage(std::ostream& out, const std::string& lane_file, const std::string& name)
{
    auto instances = subckt_instances(lane_file, "lane", power_up_instances);
    auto lane_ports = subckt_ports(lane_file, "lane");
    const std::set<std::string> port_set(lane_ports.begin(), lane_ports.end());

    // Lane ports in the lane's order, then the gates of every cell
    std::set<std::string> used;
    std::set<std::string> gates;
    for (const auto& line : instances)
        for (const auto& net : instance_nets(line)) {
            if (port_set.count(net))
                used.insert(net);
            else if (cell_number(net, "gp") >= 0 || cell_number(net, "gn") >= 0 || cell_number(net, "cen") >= 0)
                gates.insert(net);
        }
    std::vector<std::string> ports;
    for (const auto& port : lane_ports)
        if (used.count(port))
            ports.push_back(port);
    for (const char* needed : {"vdd", "vss", "iref", "padp", "padn"})
        if (!used.count(needed))
            throw std::runtime_error(std::string("the lane's output stage has no port ") + needed);
    for (const char* prefix : {"gp", "gn", "cen"})
        for (int cell = 0; cell < cell_count; ++cell) {
            std::string net = prefix + std::to_string(cell);
            if (!gates.count(net))
                throw std::runtime_error("the lane's output stage has no net " + net);
            ports.push_back(net);
        }
    if (gates.size() != 3 * static_cast<std::size_t>(cell_count))
        throw std::runtime_error("the lane's output stage has gate nets of cells it does not hold");

    out << ".subckt " << name;
    for (const auto& port : ports)
        out << ' ' << port;
    out << "\n";
    for (const auto& line : instances)
        out << line << "\n";
    out << ".ends " << name << "\n";
    return ports;
}

double settle_time(const Waveform& wave, double from, double tolerance)
{
    if (wave.time.size() < 2 || wave.time.size() != wave.value.size())
        throw std::invalid_argument("a settling time needs a waveform of two or more points");
    if (!(tolerance > 0.0 && tolerance < 1.0))
        throw std::invalid_argument("settling tolerance must lie between 0 and 1");
    if (!(from >= wave.time.front() && from < wave.time.back()))
        throw std::invalid_argument("settling is measured from a time outside the waveform");
    for (double v : wave.value)
        if (!std::isfinite(v))
            throw std::invalid_argument("waveform holds a value that is not a number");

    double final = wave.value.back();
    double band = tolerance * std::fabs(final);
    if (!(band > 0.0))
        throw std::runtime_error("a node that ends at 0 V has no settling band");

    // Walk back to the last point outside the band and interpolate its crossing
    std::size_t last = wave.time.size() - 1;
    std::size_t i = last;
    while (i > 0 && std::fabs(wave.value[i - 1] - final) <= band)
        --i;
    if (i == 0)
        return 0.0;
    double t = wave.time[i];
    double outside = std::fabs(wave.value[i - 1] - final);
    double inside = std::fabs(wave.value[i] - final);
    if (outside > inside)
        t = wave.time[i - 1] + (outside - band) / (outside - inside) * (wave.time[i] - wave.time[i - 1]);
    return std::max(t - from, 0.0);
}

std::vector<NodeVoltage> start_voltages(const RawPlot& plot, const std::vector<std::string>& lane_ports)
{
    if (plot.columns.empty() || plot.columns[0].empty())
        throw std::runtime_error("the power-up raw file holds no points");
    const std::set<std::string> top = [&] {
        std::set<std::string> names;
        for (const auto& port : lane_ports)
            if (port != "vss")
                names.insert(lowercase(port));
        names.insert("farp");
        names.insert("farn");
        return names;
    }();

    // Keep the lane's inner nodes, its ports and the route
    std::vector<NodeVoltage> voltages;
    for (std::size_t i = 1; i < plot.variables.size(); ++i) {
        std::string node = node_name(plot.variables[i]);
        if (node.empty())
            continue;
        if (node.rfind("xlane.", 0) != 0 && node.rfind("xroute.", 0) != 0 && !top.count(node))
            continue;
        double volts = plot.columns[i].back();
        if (!std::isfinite(volts))
            throw std::runtime_error("power-up node " + node + " ends at a value that is not a number");
        voltages.push_back({node, volts});
    }
    for (const char* needed : {"xlane.vbn", "xlane.vbc"})
        if (std::none_of(voltages.begin(), voltages.end(), [&](const NodeVoltage& v) { return v.node == needed; }))
            throw std::runtime_error(std::string("the power-up raw file has no node ") + needed);
    return voltages;
}

void write_initial_conditions(std::ostream& out, const std::vector<NodeVoltage>& voltages)
{
    if (voltages.empty())
        throw std::invalid_argument("no start voltages");

    // A few nodes a line keeps the deck readable
    constexpr std::size_t per_line = 4;
    for (std::size_t i = 0; i < voltages.size(); ++i) {
        const auto& v = voltages[i];
        if (v.node.empty() || v.node.find_first_of(" ()=") != std::string::npos || !std::isfinite(v.volts))
            throw std::invalid_argument("garbled start voltage of node '" + v.node + "'");
        char value[32];
        std::snprintf(value, sizeof value, "%.6g", v.volts);
        out << (i % per_line == 0 ? ".ic" : "") << " v(" << v.node << ")=" << value
            << (i % per_line == per_line - 1 || i + 1 == voltages.size() ? "\n" : "");
    }
}

}  // namespace truce
