// Loop circuit of one unit
#include "reduce.hpp"

#include <algorithm>
#include <cctype>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

#include "settings.hpp"

namespace truce::trim {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> fields(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string word; in >> word;)
        words.push_back(word);
    return words;
}

// One element with its continuation lines
struct Element {
    std::string text;
    std::vector<std::string> words;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::string head;
    std::vector<Element> body;
};

// Lines outside subcircuits are kept in place; each subcircuit is read whole
struct Netlist {
    std::vector<std::string> outside;
    std::vector<Subcircuit> subcircuits;
    std::vector<std::size_t> order;   // position in outside before which each subcircuit stood
};

Netlist parse(const std::string& text)
{
    Netlist netlist;
    std::istringstream in(text);
    Subcircuit* open = nullptr;
    for (std::string line; std::getline(in, line);) {
        auto words = fields(line);
        std::string first = words.empty() ? "" : lower(words[0]);
        bool continued = !first.empty() && first[0] == '+';
        if (!open) {
            if (first == ".subckt") {
                if (words.size() < 2)
                    throw std::runtime_error("a .subckt line without a name");
                netlist.order.push_back(netlist.outside.size());
                netlist.subcircuits.push_back({lower(words[1]), {}, line, {}});
                open = &netlist.subcircuits.back();
                for (std::size_t i = 2; i < words.size() && words[i].find('=') == std::string::npos; ++i)
                    open->ports.push_back(lower(words[i]));
            } else
                netlist.outside.push_back(line);
            continue;
        }
        if (first == ".ends") {
            open = nullptr;
            continue;
        }
        if (continued && open->body.empty()) {
            open->head += "\n" + line;
            for (std::size_t i = 1; i < words.size() && words[i].find('=') == std::string::npos; ++i)
                open->ports.push_back(lower(words[i]));
            continue;
        }
        if (continued) {
            open->body.back().text += "\n" + line;
            for (std::size_t i = 1; i < words.size(); ++i)
                open->body.back().words.push_back(words[i]);
            continue;
        }
        open->body.push_back({line, words});
    }
    if (open)
        throw std::runtime_error("subcircuit " + open->name + " has no .ends");
    return netlist;
}

std::string write(const Netlist& netlist)
{
    std::string text;
    std::size_t next = 0;
    for (std::size_t i = 0; i <= netlist.outside.size(); ++i) {
        while (next < netlist.subcircuits.size() && netlist.order[next] == i) {
            const auto& subcircuit = netlist.subcircuits[next++];
            text += subcircuit.head + "\n";
            for (const auto& element : subcircuit.body)
                text += element.text + "\n";
            text += ".ends " + subcircuit.name + "\n";
        }
        if (i < netlist.outside.size())
            text += netlist.outside[i] + "\n";
    }
    return text;
}

Subcircuit& find(Netlist& netlist, const std::string& name)
{
    for (auto& subcircuit : netlist.subcircuits)
        if (subcircuit.name == name)
            return subcircuit;
    throw std::runtime_error("the netlist holds no subcircuit " + name);
}

bool is_comment(const Element& element) { return element.words.empty() || element.words[0][0] == '*'; }

// Nets of an instance: the fields after its name, up to its subcircuit and parameters
std::vector<std::string> instance_nets(const Element& element)
{
    std::vector<std::string> nets;
    for (std::size_t i = 1; i < element.words.size() && element.words[i].find('=') == std::string::npos; ++i)
        nets.push_back(lower(element.words[i]));
    if (!nets.empty())
        nets.pop_back();
    return nets;
}

std::string model_of(const Element& element)
{
    std::string model;
    for (std::size_t i = 1; i < element.words.size() && element.words[i].find('=') == std::string::npos; ++i)
        model = lower(element.words[i]);
    return model;
}

// Cell of a net that belongs to one cell of the array, or -1
int cell_of(const std::string& net)
{
    static const std::regex cell_net("(com|cg|cenb|cen|gp|gn|src|sense)([0-9]+)");
    std::smatch match;
    if (!std::regex_match(net, match, cell_net))
        return -1;
    return std::stoi(match[2]);
}

void reduce_sources(Subcircuit& sources, int unit)
{
    static const std::regex leg("xleg(sw)?([0-9])_[0-9]+");
    std::vector<Element> kept;
    int legs = 0;
    for (auto& element : sources.body) {
        std::smatch match;
        std::string name = is_comment(element) ? "" : lower(element.words[0]);
        if (std::regex_match(name, match, leg)) {
            if (std::stoi(match[2]) != unit)
                continue;
            ++legs;
        }
        kept.push_back(element);
    }
    if (legs != 2 * (code_count - 1))
        throw std::runtime_error("drv_sources holds " + std::to_string(legs) + " legs and switches of unit " +
                                 std::to_string(unit) + ", expected 20");
    sources.body = kept;
}

void reduce_array(Subcircuit& array, int unit)
{
    // Devices of the unit's own cell and of the reference cell, and every sense switch
    std::vector<Element> devices, capacitors, other;
    std::set<std::string> live(array.ports.begin(), array.ports.end());
    int sense_switches = 0;
    for (auto& element : array.body) {
        if (is_comment(element))
            continue;
        char kind = std::tolower(static_cast<unsigned char>(element.words[0][0]));
        if (kind == 'c') {
            capacitors.push_back(element);
            continue;
        }
        if (kind != 'x' && kind != 'm' && kind != 'r') {
            other.push_back(element);
            continue;
        }
        auto nets = instance_nets(element);
        bool foreign = false, sense = false;
        for (const auto& net : nets) {
            int cell = cell_of(net);
            foreign = foreign || (cell >= 0 && cell != unit);
            sense = sense || net.rfind("sense", 0) == 0;
        }
        bool on_sns = std::find(nets.begin(), nets.end(), "sns") != nets.end();
        if (sense && on_sns)
            ++sense_switches;
        else if (foreign)
            continue;
        devices.push_back(element);
        live.insert(nets.begin(), nets.end());
    }
    if (sense_switches < unit_count)
        throw std::runtime_error("drv_array holds " + std::to_string(sense_switches) +
                                 " sense switches, expected one or more for each unit");

    // Capacitors between nets that something else still holds
    std::vector<Element> body = other;
    body.insert(body.end(), devices.begin(), devices.end());
    for (auto& element : capacitors) {
        if (element.words.size() < 4)
            throw std::runtime_error("garbled capacitor '" + element.text + "'");
        if (live.count(lower(element.words[1])) && live.count(lower(element.words[2])))
            body.push_back(element);
    }
    array.body = body;
}

}  // namespace

std::string loop_netlist(const std::string& netlist, int unit)
{
    if (unit < 0 || unit >= unit_count)
        throw std::invalid_argument("unit " + std::to_string(unit) + " is outside 0 to 6");
    Netlist parsed = parse(netlist);
    reduce_sources(find(parsed, "drv_sources"), unit);
    reduce_array(find(parsed, "drv_array"), unit);
    return write(parsed);
}

std::vector<std::string> mismatch_vectors(const std::string& netlist,
                                          const std::vector<std::pair<std::string, std::string>>& placed)
{
    Netlist parsed = parse(netlist);
    std::vector<std::string> vectors;
    for (const auto& [name, instance] : placed) {
        const Subcircuit& subcircuit = find(parsed, lower(name));
        for (const auto& element : subcircuit.body) {
            if (is_comment(element))
                continue;
            char kind = std::tolower(static_cast<unsigned char>(element.words[0][0]));
            if (kind == 'c' || kind == 'r')
                continue;
            if (kind != 'x')
                throw std::runtime_error("element '" + element.words[0] + "' of " + name + " is not a kit device");
            std::string path = lower(instance) + "." + lower(element.words[0]);
            std::string model = model_of(element);
            if (model == "sky130_fd_pr__nfet_01v8" || model == "sky130_fd_pr__nfet_01v8_lvt" ||
                model == "sky130_fd_pr__pfet_01v8")
                vectors.push_back("@m." + path + ".m" + model + "[delvto]");
            else if (model == "sky130_fd_pr__res_high_po") {
                vectors.push_back("@r." + path + ".rhead[resistance]");
                vectors.push_back("@r." + path + ".rbody[resistance]");
            } else if (model == "sky130_fd_pr__res_high_po_5p73") {
                vectors.push_back("@r." + path + ".x0.rhead[resistance]");
                vectors.push_back("@r." + path + ".x0.rbody[resistance]");
            } else if (model == "sky130_fd_pr__cap_mim_m3_1")
                vectors.push_back("@c." + path + ".c1[capacitance]");
            else
                throw std::runtime_error("no mismatch rule for " + model + " in " + name);
        }
    }
    return vectors;
}

}  // namespace truce::trim
