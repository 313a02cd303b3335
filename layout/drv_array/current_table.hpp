// Current table of the output array
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace current_table {

// Kit figures of one routing or cut layer, per um of width or per cut
struct Conductor {
    const char* name;
    bool cut;
    double limit_ma;  // DCCURRENTDENSITY AVERAGE, given at Tj = 90 C
    double ohms;      // per square, or per cut
};

// From the technology LEF of the SkyWater sky130_fd_sc_hd library, nominal corner, sections LAYER mcon
// to LAYER met5 (DCCURRENTDENSITY AVERAGE and RESISTANCE). The LEF gives no limit for li1 and licon, so
// the table leaves the contacts below mcon out.
inline const Conductor mcon{"mcon", true, 0.36, 9.3};
inline const Conductor met1{"met1", false, 2.8, 0.125};
inline const Conductor via1{"via1", true, 0.29, 4.5};
inline const Conductor met2{"met2", false, 2.8, 0.125};
inline const Conductor via2{"via2", true, 0.48, 3.41};
inline const Conductor met3{"met3", false, 6.8, 0.047};
inline const Conductor via3{"via3", true, 0.48, 3.41};
inline const Conductor met4{"met4", false, 6.8, 0.047};
inline const Conductor via4{"via4", true, 2.49, 0.38};
inline const Conductor met5{"met5", false, 10.17, 0.0285};

// Black's equation, lifetime proportional to J^-2 exp(Ea / kT), with Ea = 0.9 eV. That is the top of
// the range usually given for aluminium lines, so it derates the most. The same lifetime at 125 C as
// the LEF gives at 90 C then allows 0.282 of its current.
constexpr double activation_ev = 0.9;
constexpr double boltzmann_ev_per_k = 8.617333e-5;
inline const double derating_125c =
    std::exp(-activation_ev / (2 * boltzmann_ev_per_k) * (1 / 363.15 - 1 / 398.15));

struct Entry {
    std::string name;
    const Conductor* layer;
    double current_ma;
    double width_um = 0;
    double length_um = 0;
    int cuts = 0;
    bool collected = false;  // current gathered evenly along the length, all of it at the far end
    int copies = 1;          // identical wires or cut groups side by side, each with this current

    double limit_ma() const
    {
        double per = layer->limit_ma * derating_125c;
        return layer->cut ? per * cuts : per * width_um;
    }

    double drop_mv() const
    {
        if (current_ma == 0) return 0;
        if (layer->cut) return cuts > 0 ? current_ma * layer->ohms / cuts : INFINITY;
        double ohms = layer->ohms * length_um / width_um;
        return current_ma * ohms * (collected ? 0.5 : 1.0);
    }

    bool over() const { return !(current_ma <= limit_ma()); }
};

struct Path {
    std::string kind;
    std::string name;
    std::vector<int> entries;
};

class Table {
public:
    int wire(const std::string& name, const Conductor& layer, double current_ma, double width_um,
             double length_um, bool collected = false, int copies = 1)
    {
        if (layer.cut) throw std::invalid_argument(name + ": " + layer.name + " is a cut layer");
        if (!(width_um > 0) || !(length_um >= 0) || !std::isfinite(length_um) || !std::isfinite(width_um))
            throw std::invalid_argument(name + ": a wire needs a width and a length");
        return add({name, &layer, current_ma, width_um, length_um, 0, collected, copies});
    }

    // A cut group with no cut is kept, so a missing via fails the check
    int cuts(const std::string& name, const Conductor& layer, double current_ma, int count, int copies = 1)
    {
        if (!layer.cut) throw std::invalid_argument(name + ": " + layer.name + " is not a cut layer");
        if (count < 0) throw std::invalid_argument(name + ": negative cut count");
        return add({name, &layer, current_ma, 0, 0, count, false, copies});
    }

    // Wires stacked along one route, tied by cuts all along, share its current as their conductances
    std::vector<int> parallel(const std::string& name, const std::vector<const Conductor*>& layers,
                              const std::vector<double>& widths_um, double current_ma, double length_um,
                              bool collected = false, int copies = 1)
    {
        if (layers.size() != widths_um.size() || layers.empty())
            throw std::invalid_argument(name + ": one width for each layer");
        double total = 0;
        for (size_t i = 0; i < layers.size(); i++) total += widths_um[i] / layers[i]->ohms;
        std::vector<int> added;
        for (size_t i = 0; i < layers.size(); i++) {
            double share = widths_um[i] / layers[i]->ohms / total;
            added.push_back(wire(name + " " + layers[i]->name, *layers[i], current_ma * share, widths_um[i],
                                 length_um, collected, copies));
        }
        return added;
    }

    void path(const std::string& kind, const std::string& name, std::vector<int> entries)
    {
        for (int index : entries)
            if (index < 0 || index >= (int)table.size()) throw std::out_of_range(name + ": no such entry");
        paths.push_back({kind, name, std::move(entries)});
    }

    void limit_drop(const std::string& kind, double max_mv) { drop_limits[kind] = max_mv; }
    void limit_spread(const std::string& kind, double max_mv) { spread_limits[kind] = max_mv; }

    const Entry& entry(int index) const { return table.at(index); }
    const std::vector<Entry>& entries() const { return table; }

    double drop_mv(const Path& path) const
    {
        double sum = 0;
        for (int index : path.entries) sum += table[index].drop_mv();
        return sum;
    }

    // Largest and smallest drop of every kind of path
    struct Extremes {
        const Path* largest = nullptr;
        const Path* smallest = nullptr;
        double largest_mv = -INFINITY;
        double smallest_mv = INFINITY;
    };

    std::map<std::string, Extremes> extremes() const
    {
        std::map<std::string, Extremes> found;
        for (const Path& path : paths) {
            Extremes& kind = found[path.kind];
            double drop = drop_mv(path);
            if (!(drop <= kind.largest_mv)) {
                kind.largest_mv = drop;
                kind.largest = &path;
            }
            if (!(drop >= kind.smallest_mv)) {
                kind.smallest_mv = drop;
                kind.smallest = &path;
            }
        }
        return found;
    }

    std::vector<std::string> failures() const
    {
        std::vector<std::string> found;
        char line[400];
        for (const Entry& entry : table)
            if (entry.over()) {
                std::snprintf(line, sizeof line, "%s: %.4g mA over its limit of %.4g mA", entry.name.c_str(),
                              entry.current_ma, entry.limit_ma());
                found.push_back(line);
            }
        std::map<std::string, Extremes> kinds = extremes();
        for (const auto& [kind, max_mv] : drop_limits) {
            auto it = kinds.find(kind);
            if (it == kinds.end()) {
                found.push_back("no path of the kind " + kind);
                continue;
            }
            if (!(it->second.largest_mv <= max_mv)) {
                std::snprintf(line, sizeof line, "%s: %.3f mV over the %.3g mV allowed (%s)", kind.c_str(),
                              it->second.largest_mv, max_mv, it->second.largest->name.c_str());
                found.push_back(line);
            }
        }
        for (const auto& [kind, max_mv] : spread_limits) {
            auto it = kinds.find(kind);
            if (it == kinds.end()) {
                found.push_back("no path of the kind " + kind);
                continue;
            }
            double spread = it->second.largest_mv - it->second.smallest_mv;
            if (!(spread <= max_mv)) {
                std::snprintf(line, sizeof line, "%s: drops %.3f mV apart, over the %.3g mV allowed", kind.c_str(),
                              spread, max_mv);
                found.push_back(line);
            }
        }
        return found;
    }

    void print(FILE* out) const
    {
        std::fprintf(out, "%-64s %-5s %6s %10s %10s %9s\n", "wire or cut group", "layer", "copies", "current mA",
                     "limit mA", "drop mV");
        for (const Entry& entry : table)
            std::fprintf(out, "%-64s %-5s %6d %10.4f %10.4f %9.4f%s\n", entry.name.c_str(), entry.layer->name,
                         entry.copies, entry.current_ma, entry.limit_ma(), entry.drop_mv(),
                         entry.over() ? "  OVER" : "");
        std::fprintf(out, "\n%-40s %10s %10s  %s\n", "path", "largest mV", "smallest mV", "largest on");
        for (const auto& [kind, found] : extremes())
            std::fprintf(out, "%-40s %10.3f %10.3f  %s\n", kind.c_str(), found.largest_mv, found.smallest_mv,
                         found.largest->name.c_str());
    }

private:
    int add(Entry entry)
    {
        if (!std::isfinite(entry.current_ma) || entry.current_ma < 0)
            throw std::invalid_argument(entry.name + ": the current must be finite and not negative");
        if (entry.copies < 1) throw std::invalid_argument(entry.name + ": no copies");
        table.push_back(std::move(entry));
        return (int)table.size() - 1;
    }

    std::vector<Entry> table;
    std::vector<Path> paths;
    std::map<std::string, double> drop_limits;
    std::map<std::string, double> spread_limits;
};

}  // namespace current_table
