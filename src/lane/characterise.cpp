// Block characterisation for the link model
#include "characterise.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "eye.hpp"
#include "lane_deck.hpp"
#include "output_network.hpp"
#include "power_up.hpp"

namespace truce {

namespace {

constexpr double clock_edge = 30e-12;
constexpr double data_edge = 50e-12;
constexpr double pad_farads = 200e-15;
constexpr double load_ohms = 100.0;

// Bit 0 of the edge pattern is selected by the second ck falling edge, once the clock buffers run
constexpr double first_edge_periods = 1.5;

// Edge pattern: a clean rise at bit 3, a fall and a rise after it at 9 and 10, a clean fall at 16,
// a rise and a fall after it at 22 and 23. Each record runs five UI up to the next change, whose
// pre edge reaches the pads at least a UI after its own ck edge. Every change lies five UI ahead
// of the level that a later record starts from, so its post2 edge, two UIs late, has settled.
const std::vector<int> edge_bits = {0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 1, 1, 1, 1, 1,
                                    1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0};
constexpr int record_ui = 5;

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string seconds(double t)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4fp", t * 1e12);
    return text;
}

std::string list(const std::string& prefix, int count, const std::string& suffix = "")
{
    std::string text;
    for (int i = 0; i < count; ++i)
        text += (i ? " " : "") + prefix + std::to_string(i) + suffix;
    return text;
}

// Static control behind its own source, so that alter can move it
void control(std::ostream& out, const std::string& port, bool high, double vdd, const std::string& ohms = "1k")
{
    out << "v" << port << " " << port << "_src 0 " << (high ? number(vdd) : "0") << "\n";
    out << "r" << port << " " << port << "_src " << port << " " << ohms << "\n";
}

void set(std::ostream& out, const std::string& port, bool high, double vdd)
{
    out << "alter v" << port << " = " << (high ? number(vdd) : "0") << "\n";
}

// Cell of a port such as gp7, or -1
int cell_index(const std::string& port, const std::string& prefix)
{
    if (port.size() <= prefix.size() || port.compare(0, prefix.size(), prefix) != 0)
        return -1;
    for (std::size_t i = prefix.size(); i < port.size(); ++i)
        if (port[i] < '0' || port[i] > '9')
            return -1;
    return std::stoi(port.substr(prefix.size()));
}

// Switch gates for a held stream of 1: gn carries a sign-0 cell's current, gp a sign-1 cell's
bool gate_high(const CellTap& tap, bool gp) { return tap.tap != Tap::off && (tap.sign == gp); }

// Crossing of level nearest to a nominal time, within a window either side
double crossing(const Waveform& wave, double level, bool rising, double nominal, double window)
{
    double best = NAN;
    for (std::size_t i = 1; i < wave.time.size(); ++i) {
        double a = wave.value[i - 1] - level;
        double b = wave.value[i] - level;
        bool crossed = rising ? (a < 0.0 && b >= 0.0) : (a > 0.0 && b <= 0.0);
        if (!crossed)
            continue;
        double t = wave.time[i - 1] + (wave.time[i] - wave.time[i - 1]) * a / (a - b);
        if (std::fabs(t - nominal) <= window && (std::isnan(best) || std::fabs(t - nominal) < std::fabs(best - nominal)))
            best = t;
    }
    return best;
}

// A dc sweep over codes 0 to 10
const RawPlot& checked_sweep(const std::vector<RawPlot>& plots, std::size_t index)
{
    const RawPlot& plot = plots[index];
    if (plot.complex() || plot.name.find("DC") == std::string::npos)
        throw std::runtime_error("plot " + std::to_string(index) + " of the current deck is '" + plot.name +
                                 "', not a code sweep");
    const auto& codes = plot.columns[0];
    if (codes.size() != static_cast<std::size_t>(code_count))
        throw std::runtime_error("plot " + std::to_string(index) + " holds " + std::to_string(codes.size()) +
                                 " codes, expected 11");
    for (int code = 0; code < code_count; ++code)
        if (std::fabs(codes[code] - code) > 1e-9)
            throw std::runtime_error("plot " + std::to_string(index) + " does not step codes 0 to 10");
    return plot;
}

const std::vector<double>& source_current(const RawPlot& plot, const std::string& cell)
{
    return plot.vector("i(vmeter_src" + cell + ")");
}

}  // namespace

EdgePlan edge_plan()
{
    EdgePlan plan;
    plan.bits = edge_bits;
    plan.first_edge = clock_edge / 2.0 + first_edge_periods * ck_period;
    plan.rise = 3;
    plan.fall = 16;
    plan.rise_after_fall = 10;
    plan.fall_after_rise = 23;
    plan.step = unit_interval / 100.0;
    plan.samples = static_cast<std::size_t>(record_ui) * 100;
    plan.stop = plan.first_edge + static_cast<double>(plan.fall_after_rise + record_ui + 1) * unit_interval;
    return plan;
}

void write_current_deck(std::ostream& out, const CharacterisationDeck& deck)
{
    const double vdd = deck.vdd;
    const Taps taps = long_preset();

    out << "* Truce characterisation, cell currents and output impedance\n\n";
    out << ".include " << deck.header << "\n";
    out << ".include " << deck.netlist << "\n";
    out << ".include " << deck.wire_loads << "\n\n";

    OutputNetwork network;
    network.vdd = vdd;
    network.ac_sources = true;
    network.pad_farads = pad_farads;
    network.load_ohms = load_ohms;
    write_output_network(out, network);

    // Mission state: long preset, every stream held at 1, every unit at the reset code
    control(out, "bias_en", true, vdd);
    control(out, "trim_en", false, vdd);
    control(out, "cmp_ck", false, vdd);
    for (int cell = 0; cell < cell_count; ++cell) {
        control(out, "gp" + std::to_string(cell), gate_high(taps[cell], true), vdd, "200");
        control(out, "gn" + std::to_string(cell), gate_high(taps[cell], false), vdd, "200");
        control(out, "cen" + std::to_string(cell), taps[cell].tap != Tap::off, vdd, "200");
    }
    for (int unit = 0; unit < unit_count; ++unit)
        control(out, "sense" + std::to_string(unit), false, vdd, "200");

    // Offset legs follow one source: 1 turns on the 10 uA leg, 2 the 20 uA leg
    out << "voffset offset 0 0\n";
    out << "bref_offset0 ref_offset0_src 0 v = v(offset) > 0.5 && v(offset) < 1.5 ? " << number(vdd) << " : 0\n";
    out << "rref_offset0 ref_offset0_src ref_offset0 1k\n";
    out << "bref_offset1 ref_offset1_src 0 v = v(offset) > 1.5 ? " << number(vdd) << " : 0\n";
    out << "rref_offset1 ref_offset1_src ref_offset1 1k\n";

    // Thermometric legs follow a code source, so that a dc sweep steps the code and each
    // point starts from the last one's solution. Mission sweeps every unit, trim one unit.
    out << "vcode code 0 " << reset_code << "\n";
    for (int unit = 0; unit < unit_count; ++unit) {
        std::string u = std::to_string(unit);
        out << "vcode" << u << " code" << u << " 0 0\n";
        for (int leg = 0; leg < code_count - 1; ++leg) {
            std::string port = "trim" + u + "_" + std::to_string(leg);
            out << "b" << port << " " << port << "_src 0 v = (v(code) + v(code" << u << ")) > " << leg << ".5 ? "
                << number(vdd) << " : 0\n";
            out << "r" << port << " " << port << "_src " << port << " 1k\n";
        }
    }

    std::string saved = "v(vdd) v(sns) v(ref) v(padp) v(padn)";
    for (int cell = 0; cell < cell_count; ++cell)
        saved += " vmeter_src" + std::to_string(cell) + "#branch";
    saved += " vmeter_srcref#branch";

    out << "\n.options method=gear klu\n";
    out << ".control\n";
    out << "set appendwrite\n";

    // Step every unit through the codes in mission state
    out << "dc vcode 0 " << code_count - 1 << " 1\n";
    out << "write " << deck.raw << " " << saved << "\n";

    // Take the pads and the load off for the array's own impedance
    out << "alter vcode = " << reset_code << "\n";
    out << "alter cpadp = 1e-21\n";
    out << "alter cpadn = 1e-21\n";
    out << "alter rload = 1e12\n";
    out << "ac dec 20 10meg 20g\n";
    out << "write " << deck.raw << " v(padp) v(padn)\n";

    // Trim state: every cell off but the unit under trim, which the sense bit steers into sns
    out << "alter vcode = 0\n";
    set(out, "trim_en", true, vdd);
    for (int cell = 0; cell < cell_count; ++cell)
        for (const char* port : {"gp", "gn", "cen"})
            set(out, port + std::to_string(cell), false, vdd);
    for (int unit = 0; unit < unit_count; ++unit) {
        std::string u = std::to_string(unit);
        set(out, "sense" + u, true, vdd);
        set(out, "cen" + u, true, vdd);
        out << "dc vcode" << u << " 0 " << code_count - 1 << " 1\n";
        out << "write " << deck.raw << " " << saved << "\n";
        set(out, "sense" + u, false, vdd);
        set(out, "cen" + u, false, vdd);
    }

    // Reference cell alone, stepped through its offset legs
    out << "dc voffset 0 " << offset_count << " 1\n";
    out << "write " << deck.raw << " " << saved << "\n";
    out << "quit\n";
    out << ".endc\n";
    out << ".end\n";
}

std::array<std::string, cell_count> predriver_scales(const std::string& lane_path)
{
    std::ifstream in(lane_path);
    if (!in)
        throw std::runtime_error("cannot open " + lane_path);
    std::array<std::string, cell_count> scales{};
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::string name;
        fields >> name;
        if (name.rfind("xpredrv", 0) != 0)
            continue;
        int cell = -1;
        try {
            cell = std::stoi(name.substr(7));
        } catch (const std::exception&) {
            continue;
        }
        if (cell < 0 || cell >= cell_count || std::to_string(cell) != name.substr(7))
            continue;
        for (std::string field; fields >> field;)
            if (field.rfind("scale=", 0) == 0)
                scales[cell] = field.substr(6);
    }
    for (int cell = 0; cell < cell_count; ++cell) {
        const std::string& scale = scales[cell];
        if (scale.empty())
            throw std::runtime_error(lane_path + " gives no predriver scale for cell " + std::to_string(cell));
        std::size_t used = 0;
        double value = 0.0;
        try {
            value = std::stod(scale, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != scale.size() || !(value > 0.0 && value <= 1.0))
            throw std::runtime_error("garbled predriver scale '" + scale + "' of cell " + std::to_string(cell));
    }
    return scales;
}

namespace {

// Supplies, clock buffer, final muxes and predrivers of the edge deck
void write_front_end(std::ostream& out, const CharacterisationDeck& deck, const EdgePlan& plan)
{
    for (int cell = 0; cell < cell_count; ++cell)
        if (deck.scales[cell].empty())
            throw std::invalid_argument("no predriver scale for cell " + std::to_string(cell));
    if (plan.bits.empty() || !(plan.first_edge > 0.0) || !(plan.stop > plan.first_edge))
        throw std::invalid_argument("the edge plan holds no pattern");

    const double vdd = deck.vdd;
    const Taps& taps = deck.mission.taps;

    out << ".include " << deck.header << "\n";
    out << ".include " << deck.netlist << "\n";
    out << ".include " << deck.wire_loads << "\n\n";

    // Supplies and static levels
    out << "vsupply vdd 0 " << number(vdd) << "\n";
    out << "vhigh high 0 " << number(vdd) << "\n";
    out << "rtie_high high tie_high 1k\n";
    out << "rtie_low 0 tie_low 1k\n\n";

    // Half-rate clock through the clock buffer of clkdiv, dividers held in reset
    std::string pulse = seconds(clock_edge) + ' ' + seconds(clock_edge) + ' ' +
                        seconds(ck_period / 2.0 - clock_edge) + ' ' + seconds(ck_period);
    out << "vck ck_src 0 pulse(0 " << number(vdd) << " 0 " << pulse << ")\n";
    out << "rck ck_src ck 50\n";
    out << "vckb ckb_src 0 pulse(" << number(vdd) << " 0 0 " << pulse << ")\n";
    out << "rckb ckb_src ckb 50\n";
    out << "xclkdiv ck ckb tie_high ck_b ckb_b ck750 ck750b ck375 ck375b ck187 ck187b ckpar vdd 0 clkdiv\n";
    out << "xwl_clkdiv ck_b ckb_b ck750 ck750b ck375 ck375b ck187 ck187b ckpar 0 wl_clkdiv\n\n";

    // Bit k is selected from the ck edge first_edge + k UI: lo from falling edges, hi from rising ones.
    // Each input changes in the middle of the UI in which the other input is selected. Pre carries
    // the next bit, post the last one and post2 the one before, as the latch bank gives them.
    const long count = static_cast<long>(plan.bits.size());
    auto bit = [&](long k) { return k >= 0 && k < count ? plan.bits[static_cast<std::size_t>(k)] : 0; };
    auto level = [&](int value) { return value ? number(vdd) : std::string("0"); };
    const std::array<std::pair<const char*, int>, 4> streams = {
        {{"pre", 1}, {"main", 0}, {"post", -1}, {"post2", -2}}};
    for (const auto& [name, lead] : streams) {
        for (int odd = 0; odd < 2; ++odd) {
            const std::string input = std::string(name) + (odd ? "_hi" : "_lo");
            int held = bit(odd + lead);
            out << "v" << input << " " << input << "_src 0 pwl(0 " << level(held);
            for (long k = odd + 2; k < count + 2; k += 2) {
                if (bit(k + lead) == held)
                    continue;
                const double change = plan.first_edge + (static_cast<double>(k) - 0.5) * unit_interval;
                out << " " << seconds(change - data_edge / 2.0) << " " << level(held);
                held = bit(k + lead);
                out << " " << seconds(change + data_edge / 2.0) << " " << level(held);
            }
            out << ")\n";
            out << "r" << input << " " << input << "_src " << input << " 200\n";
        }

        // The pre and post2 muxes are clock-gated in short-route mode, as in the lane
        const bool gated = (lead == 1 || lead == -2) && deck.mission.short_mode;
        out << "x" << name << " " << name << "_hi " << name << "_lo ck_b ckb_b " << (gated ? "tie_high" : "0")
            << " s" << name << " s" << name << "b vdd 0 mux2_fr\n";
        out << "xwl_" << name << " s" << name << " s" << name << "b 0 wl_mux2_fr\n\n";
    }

    // Predrivers on the mission taps, into the output stage. The other cells switch with their streams
    // rather than hold still, because in the lane a unit's edge moves with the whole driver's swing:
    // held cells left the model 8 % or more above the transistors at ss.
    for (int cell = 0; cell < cell_count; ++cell) {
        const CellTap& tap = taps[static_cast<std::size_t>(cell)];
        const std::string c = std::to_string(cell);
        auto pin = [](bool high) { return high ? " tie_high" : " tie_low"; };
        out << "xpredrv" << c << " spre spreb smain smainb spost spostb spost2 spost2b" << pin(tap.tap == Tap::pre)
            << pin(tap.tap == Tap::main) << pin(tap.tap == Tap::post) << pin(tap.tap == Tap::post2) << pin(tap.sign)
            << (cell < unit_count ? " sense" + c : std::string(" 0")) << " gp" << c << " gn" << c << " cen" << c
            << " vdd 0 predrv scale=" << deck.scales[cell] << "\n";
        out << "xwl_predrv" << c << " gp" << c << " gn" << c << " cen" << c << " 0 wl_predrv\n";
    }
    out << "\n";
}

bool shared_with_output_stage(const std::string& node)
{
    for (const char* prefix : {"gp", "gn", "cen", "sense"})
        if (cell_index(node, prefix) >= 0)
            return true;
    return node == "vdd";
}

}  // namespace

void write_front_end_deck(std::ostream& out, const CharacterisationDeck& deck, const EdgePlan& plan)
{
    out << "* Truce characterisation, front end of the edge deck at its start\n\n";
    write_front_end(out, deck, plan);

    // Sense pins at their mission level, as the output stage's controls hold them
    for (int unit = 0; unit < unit_count; ++unit) {
        const std::string port = "sense" + std::to_string(unit);
        out << "r" << port << " " << (control_high(port, deck.mission) ? "vdd" : "0") << " " << port << " 1k\n";
    }
    out << "\n.options klu\n";
    out << ".op\n";
    out << ".end\n";
}

std::vector<NodeVoltage> front_end_voltages(const RawPlot& plot)
{
    if (plot.complex() || plot.name.find("Operating Point") == std::string::npos)
        throw std::runtime_error("the front-end raw file holds '" + plot.name + "', not an operating point");
    if (plot.columns.empty() || plot.columns[0].size() != 1)
        throw std::runtime_error("the front-end operating point does not hold exactly one point");

    // Keep the nodes of the front end's own instances and nets, one level deep
    std::vector<NodeVoltage> voltages;
    std::array<bool, cell_count> found{};
    for (std::size_t i = 0; i < plot.variables.size(); ++i) {
        std::string node = lowercase(plot.variables[i]);
        if (node.size() > 3 && node.compare(0, 2, "v(") == 0 && node.back() == ')')
            node = node.substr(2, node.size() - 3);
        const bool source = node == "high" || (node.size() > 4 && node.compare(node.size() - 4, 4, "_src") == 0);
        if (node.find_first_of("#()") != std::string::npos || std::count(node.begin(), node.end(), '.') > 1 ||
            shared_with_output_stage(node) || source)
            continue;
        const double volts = plot.columns[i][0];
        if (!std::isfinite(volts))
            throw std::runtime_error("front-end node " + node + " has a voltage that is not a number");
        if (node.rfind("xpredrv", 0) == 0) {
            const int cell = cell_index(node.substr(0, node.find('.')), "xpredrv");
            if (cell >= 0 && cell < cell_count && node.find('.') != std::string::npos)
                found[static_cast<std::size_t>(cell)] = true;
        }
        voltages.push_back({node, volts});
    }
    for (int cell = 0; cell < cell_count; ++cell)
        if (!found[static_cast<std::size_t>(cell)])
            throw std::runtime_error("the front-end operating point holds no node of predriver " +
                                     std::to_string(cell));
    return voltages;
}

void write_edge_deck(std::ostream& out, const CharacterisationDeck& deck, const EdgePlan& plan)
{
    out << "* Truce characterisation, pad edges of a unit among the mission taps\n\n";
    write_front_end(out, deck, plan);

    // The lane's own output stage, with its static controls at the mission settings
    const auto ports = write_output_stage(out, deck.lane_file, "edge_stage");
    out << "\n";
    out << "iiref 0 iref 100u\n";
    out << "riref iref 0 1meg\n";
    out << "xstage";
    std::ostringstream controls;
    for (const auto& port : ports) {
        out << " " << (port == "vss" ? "0" : port);
        if (port == "vdd" || port == "vss" || port == "iref" || port == "padp" || port == "padn" ||
            port == "cmp_done" || port == "cmp_out" || cell_index(port, "gp") >= 0 || cell_index(port, "gn") >= 0 ||
            cell_index(port, "cen") >= 0)
            continue;
        controls << "r" << port << " " << (control_high(port, deck.mission) ? "vdd" : "0") << " " << port << " 1k\n";
    }
    out << " edge_stage\n";
    out << controls.str();
    out << "cpadp padp 0 " << number(pad_farads) << "\n";
    out << "cpadn padn 0 " << number(pad_farads) << "\n";
    out << "rload padp padn " << number(load_ohms) << "\n\n";

    // Start from the power-up deck's voltages with no operating point, as the lane does. Gmin stepping
    // found the bias off and the streams at mid-rail in short-route mode at ff and -40 C. vdd keeps its
    // start voltage too, because a supply that starts at 0 V kicks the bias through its decoupling.
    bool uic = false;
    for (const auto& voltage : deck.start) {
        std::string node = voltage.node;
        if (node.rfind("xlane.", 0) == 0) {
            const std::string inner = node.substr(6);
            node = cell_index(inner, "gp") >= 0 || cell_index(inner, "gn") >= 0 || cell_index(inner, "cen") >= 0
                       ? inner
                       : "xstage." + inner;
        } else if (node == "farp" || node == "farn" || node.find('.') != std::string::npos)
            continue;
        out << ".ic v(" << node << ")=" << number(voltage.volts) << "\n";
        uic = true;
    }

    // Start the predrivers, muxes and clock buffer from their own operating point. From 0 V the
    // predrivers of cells that are off switched their cascodes on for about 0.5 ns, which pulled vbc
    // down by 62 mV in short-route mode, and the edges came out 2 % small while it recovered.
    for (const auto& voltage : deck.front_end) {
        out << ".ic v(" << voltage.node << ")=" << number(voltage.volts) << "\n";
        uic = true;
    }

    // The finest cell swings 3 mV, so the tolerance is tighter than the lane's 2e-3.
    out << ".options method=gear klu bypass=1 reltol=1e-3\n";
    out << ".save v(ck) v(smain) v(padp) v(padn)\n";
    out << ".tran 1p " << seconds(plan.stop) << " 0 10p" << (uic ? " uic" : "") << "\n";
    out << ".end\n";
}

void read_currents(const std::vector<RawPlot>& plots, model::Blocks& blocks)
{
    if (plots.size() != current_plots)
        throw std::runtime_error("current deck wrote " + std::to_string(plots.size()) + " plots, expected " +
                                 std::to_string(current_plots));

    // Mission currents, and the fine cells at the reset code
    const RawPlot& mission = checked_sweep(plots, 0);
    for (int unit = 0; unit < unit_count; ++unit) {
        const auto& current = source_current(mission, std::to_string(unit));
        std::copy(current.begin(), current.end(), blocks.unit_current[unit].begin());
    }
    for (int fine = 0; fine < model::fine_count; ++fine)
        blocks.fine_current[fine] = source_current(mission, std::to_string(unit_count + fine))[reset_code];

    // Output impedance
    const RawPlot& ac = plots[impedance_plot];
    if (!ac.complex() || ac.name.find("AC") == std::string::npos)
        throw std::runtime_error("plot " + std::to_string(impedance_plot) + " of the current deck is '" + ac.name +
                                 "', not the ac run");
    const auto frequency = ac.complex_vector("frequency");
    const auto padp = ac.complex_vector("v(padp)");
    const auto padn = ac.complex_vector("v(padn)");
    if (frequency.size() < 20 || frequency.front().real() > 10.5e6 || frequency.back().real() < 12e9)
        throw std::runtime_error("ac run does not span 10 MHz to 12 GHz");
    blocks.frequency.clear();
    blocks.array_impedance.clear();
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        if (i > 0 && !(frequency[i].real() > frequency[i - 1].real()))
            throw std::runtime_error("ac frequencies do not increase");
        blocks.frequency.push_back(frequency[i].real());
        blocks.array_impedance.push_back(padp[i] - padn[i]);
    }

    // Trim currents and the two resistors, one sweep a unit
    double sense_ohms = 0.0;
    double reference_ohms = 0.0;
    double reference = 0.0;
    for (int unit = 0; unit < unit_count; ++unit) {
        const RawPlot& plot = checked_sweep(plots, impedance_plot + 1 + static_cast<std::size_t>(unit));
        const auto& current = source_current(plot, std::to_string(unit));
        const auto& current_ref = source_current(plot, "ref");

        // Only the unit under trim may carry current, which also pins the order of the sweeps
        for (int other = 0; other < unit_count; ++other)
            if (other != unit && std::fabs(source_current(plot, std::to_string(other))[reset_code]) > 1e-3 * current[reset_code])
                throw std::runtime_error("unit " + std::to_string(other) + " carries current in the sweep of unit " +
                                         std::to_string(unit));

        std::copy(current.begin(), current.end(), blocks.sense_current[unit].begin());
        for (double value : current_ref)
            reference += value;
        double vdd = plot.vector("v(vdd)")[reset_code];
        sense_ohms += (vdd - plot.vector("v(sns)")[reset_code]) / current[reset_code];
        reference_ohms += (vdd - plot.vector("v(ref)")[reset_code]) / current_ref[reset_code];
    }
    blocks.reference_current = reference / static_cast<double>(unit_count * code_count);
    blocks.sense_ohms = sense_ohms / unit_count;
    blocks.reference_ohms = reference_ohms / unit_count;

    // Every current flows and grows with the code
    auto check_codes = [](const std::array<double, code_count>& row, const std::string& what) {
        for (int code = 0; code < code_count; ++code) {
            if (!(row[code] > 0.0) || !std::isfinite(row[code]))
                throw std::runtime_error(what + " at code " + std::to_string(code) + " is not a positive current");
            if (code > 0 && !(row[code] > row[code - 1]))
                throw std::runtime_error(what + " does not grow from code " + std::to_string(code - 1) + " to " +
                                         std::to_string(code));
        }
    };
    for (int unit = 0; unit < unit_count; ++unit) {
        check_codes(blocks.unit_current[unit], "mission current of unit " + std::to_string(unit));
        check_codes(blocks.sense_current[unit], "sense current of unit " + std::to_string(unit));
    }
    for (int fine = 0; fine < model::fine_count; ++fine)
        if (!(blocks.fine_current[fine] > 0.0))
            throw std::runtime_error("fine cell " + std::to_string(unit_count + fine) + " carries no current");
    for (double value : {blocks.reference_current, blocks.sense_ohms, blocks.reference_ohms})
        if (!(value > 0.0) || !std::isfinite(value))
            throw std::runtime_error("reference current or resistor is not positive");

    // Offset legs, each against the reference cell alone
    const RawPlot& offsets = plots[offset_plot];
    if (offsets.complex() || offsets.name.find("DC") == std::string::npos || offsets.columns.empty() ||
        offsets.columns[0].size() != static_cast<std::size_t>(offset_count + 1))
        throw std::runtime_error("plot " + std::to_string(offset_plot) + " of the current deck is not the sweep of "
                                 "the offset legs");
    for (int step = 0; step <= offset_count; ++step)
        if (std::fabs(offsets.columns[0][step] - step) > 1e-9)
            throw std::runtime_error("the offset sweep does not step 0 to " + std::to_string(offset_count));
    const auto& leg_current = source_current(offsets, "ref");
    for (int leg = 0; leg < offset_count; ++leg) {
        double current = leg_current[leg + 1] - leg_current[0];
        double design = offset_design[leg];
        if (!(current > 0.75 * design && current < 1.25 * design))
            throw std::runtime_error("offset leg " + std::to_string(leg) + " adds " + std::to_string(current * 1e6) +
                                     " uA to the reference cell, against " + std::to_string(design * 1e6) +
                                     " uA by design");
        blocks.offset_current[leg] = current;
    }
}

void read_edges(const RawPlot& plot, double vdd, const EdgePlan& plan, const Taps& mission, model::Blocks& blocks)
{
    const long count = static_cast<long>(plan.bits.size());
    const long per_ui = std::lround(unit_interval / plan.step);
    if (plan.samples < 2 * static_cast<std::size_t>(per_ui) || !(plan.step > 0.0) ||
        std::fabs(static_cast<double>(per_ui) * plan.step - unit_interval) > 1e-3 * plan.step)
        throw std::invalid_argument("edge plan holds no records on a whole number of samples a UI");
    auto bit = [&](long k) { return k >= 0 && k < count ? plan.bits[static_cast<std::size_t>(k)] : 0; };
    auto changes = [&](int k, int before, int previous, int now) {
        return k > 1 && k < count && bit(k - 2) == before && bit(k - 1) == previous && bit(k) == now;
    };
    if (!changes(plan.rise, 0, 0, 1) || !changes(plan.fall, 1, 1, 0) || !changes(plan.rise_after_fall, 1, 0, 1) ||
        !changes(plan.fall_after_rise, 0, 1, 0) || !changes(plan.rise_after_fall - 1, 1, 1, 0) ||
        !changes(plan.fall_after_rise - 1, 0, 0, 1))
        throw std::invalid_argument("the edge pattern does not hold each kind of edge where the plan says");

    const auto& time = plot.vector("time");
    const double last = plan.first_edge + static_cast<double>(plan.fall_after_rise) * unit_interval +
                        static_cast<double>(plan.samples) * plan.step;
    if (time.empty() || time.back() < last)
        throw std::runtime_error("edge transient stopped early");
    Waveform ck{time, plot.vector("v(ck)")};
    Waveform stream{time, plot.vector("v(smain)")};
    Waveform pad = difference(Waveform{time, plot.vector("v(padp)")}, Waveform{time, plot.vector("v(padn)")});

    // Selecting ck edge of each bit at half the supply at the lane's clock pin: falling for even bits
    const double window = ck_period / 4.0;
    std::vector<double> edge(static_cast<std::size_t>(count));
    for (long k = 0; k < count; ++k) {
        const double nominal = plan.first_edge + static_cast<double>(k) * unit_interval;
        edge[static_cast<std::size_t>(k)] = crossing(ck, vdd / 2.0, k % 2 != 0, nominal, window);
        if (std::isnan(edge[static_cast<std::size_t>(k)]))
            throw std::runtime_error("ck does not switch near the edge selecting bit " + std::to_string(k));
    }

    // The main stream follows every change within 3/4 of a ck period of its edge, and moves nowhere else
    std::size_t moves = 0;
    for (std::size_t i = 1; i < time.size(); ++i)
        if (time[i] > plan.first_edge - unit_interval &&
            (stream.value[i - 1] - vdd / 2.0) * (stream.value[i] - vdd / 2.0) < 0.0)
            ++moves;
    std::size_t expected = 0;
    for (long k = 0; k < count; ++k) {
        if (bit(k) == bit(k - 1))
            continue;
        ++expected;
        const double late = 0.375 * ck_period;
        const double at = edge[static_cast<std::size_t>(k)];
        if (std::isnan(crossing(stream, vdd / 2.0, bit(k) != 0, at + late, late)))
            throw std::runtime_error("the main stream does not follow the ck edge selecting bit " + std::to_string(k));
    }
    if (moves != expected)
        throw std::runtime_error("the main stream moves " + std::to_string(moves) + " times, the pattern " +
                                 std::to_string(expected));

    // Pad change after bit change k from the level a UI before it, from sample -per_ui
    const std::size_t length = plan.samples + static_cast<std::size_t>(per_ui);
    auto record = [&](int k, double settled) {
        std::vector<double> wave(length);
        for (std::size_t j = 0; j < length; ++j)
            wave[j] = sample(pad, edge[static_cast<std::size_t>(k)] +
                                      (static_cast<double>(j) - static_cast<double>(per_ui)) * plan.step) -
                      settled;
        return wave;
    };
    auto before = [&](int k) { return sample(pad, edge[static_cast<std::size_t>(k)] - unit_interval); };
    auto less_earlier = [&](std::vector<double> wave, const std::vector<double>& earlier) {
        for (std::size_t j = 0; j < length; ++j)
            wave[j] -= earlier[std::min(j + static_cast<std::size_t>(per_ui), length - 1)];
        return wave;
    };
    const auto rise = record(plan.rise, before(plan.rise));
    const auto fall = record(plan.fall, before(plan.fall));
    const auto rise_after_fall = less_earlier(record(plan.rise_after_fall, before(plan.rise_after_fall - 1)), fall);
    const auto fall_after_rise = less_earlier(record(plan.fall_after_rise, before(plan.fall_after_rise - 1)), rise);

    // Weights of the mission taps by lag (pre, main, post, post2) and sign, in units of a unit at the edge code
    blocks.edge_code = reset_code;
    constexpr std::size_t lags = 4;
    std::array<std::array<double, 2>, lags> weight{};
    for (int cell = 0; cell < cell_count; ++cell) {
        const CellTap& tap = mission[static_cast<std::size_t>(cell)];
        if (tap.tap == Tap::off)
            continue;
        const std::size_t lag = tap.tap == Tap::pre ? 0 : tap.tap == Tap::main ? 1 : tap.tap == Tap::post ? 2 : 3;
        weight[lag][tap.sign ? 1 : 0] += model::current_weight(blocks, cell, reset_code);
    }
    const double main = weight[1][0];
    double others = weight[1][1];
    for (std::size_t lag : {0, 2, 3})
        others += weight[lag][0] + weight[lag][1];
    if (!(main > others) || !std::isfinite(main))
        throw std::runtime_error("main of the mission taps must carry more current than the other taps together");

    // The pads sum every cell's edge: pre a UI early, post a UI late, post2 two UIs late, and a set
    // sign taking the other edge of the pair. Solve for a unit's pair of edges by fixed-point
    // iteration, which converges because main outweighs the rest.
    auto unit_edges = [&](const std::vector<double>& up, const std::vector<double>& down) {
        const std::size_t n = plan.samples;
        std::array<std::vector<double>, 2> unit = {std::vector<double>(n, 0.0), std::vector<double>(n, 0.0)};
        const std::array<const std::vector<double>*, 2> pads = {&up, &down};
        auto at = [&](const std::vector<double>& wave, long j) {
            return j < 0 ? 0.0 : wave[static_cast<std::size_t>(std::min(j, static_cast<long>(n) - 1))];
        };
        for (int iteration = 0; iteration < 500; ++iteration) {
            double moved = 0.0;
            std::array<std::vector<double>, 2> next = unit;
            for (int kind = 0; kind < 2; ++kind)
                for (long j = 0; j < static_cast<long>(n); ++j) {
                    double rest = (*pads[kind])[static_cast<std::size_t>(j + per_ui)];
                    for (std::size_t lag = 0; lag < lags; ++lag) {
                        const long shifted = j + (1 - static_cast<long>(lag)) * per_ui;
                        if (lag != 1)
                            rest -= weight[lag][0] * at(unit[kind], shifted);
                        rest -= weight[lag][1] * at(unit[1 - kind], shifted);
                    }
                    next[kind][static_cast<std::size_t>(j)] = rest / main;
                    moved = std::max(moved, std::fabs(next[kind][static_cast<std::size_t>(j)] -
                                                      unit[kind][static_cast<std::size_t>(j)]));
                }
            unit = next;
            if (moved < 1e-9)
                return unit;
        }
        throw std::runtime_error("the unit's edges do not converge out of the mission taps");
    };
    const auto clean = unit_edges(rise, fall);
    const auto changed = unit_edges(rise_after_fall, fall_after_rise);

    // Centre each record on its own step
    auto centred = [](std::vector<double> wave) {
        const double middle = 0.5 * wave.back();
        for (double& value : wave)
            value -= middle;
        return wave;
    };
    model::EdgeResponse& unit = blocks.edge;
    unit.step = plan.step;
    unit.rise = centred(clean[0]);
    unit.fall = centred(clean[1]);
    unit.rise_after_fall = centred(changed[0]);
    unit.fall_after_rise = centred(changed[1]);

    // A rise goes up and a fall down by one step. Nothing may move in the first UI, before the
    // predrivers can have switched, because the next change of the pattern starts its pre edge a UI
    // before the end of a record.
    const double step = 0.5 * (unit.rise.back() - unit.rise.front() + unit.fall.front() - unit.fall.back());
    if (!(step > 0.0))
        throw std::runtime_error("pad edges have the wrong sign");
    const std::array<std::pair<const std::vector<double>*, double>, 4> kinds = {
        {{&unit.rise, 1.0}, {&unit.fall, -1.0}, {&unit.rise_after_fall, 1.0}, {&unit.fall_after_rise, -1.0}}};
    const auto quiet = static_cast<std::size_t>(per_ui);
    for (const auto& [wave, sign] : kinds)
        for (std::size_t j = 0; j < quiet; ++j)
            if (std::fabs((*wave)[j] - wave->front()) > 0.05 * step)
                throw std::runtime_error("the pads move ahead of the selecting ck edge");
    for (const auto& [wave, sign] : kinds)
        if (std::fabs(sign * (wave->back() - wave->front()) - step) > 0.05 * step)
            throw std::runtime_error("the edges of a unit do not share one step");
}

double half_swing(const std::vector<double>& record, double step)
{
    if (record.size() < 2 || !(step > 0.0))
        throw std::invalid_argument("a half-swing time needs a record and a step");
    const double half = 0.5 * (record.front() + record.back());
    for (std::size_t j = 1; j < record.size(); ++j) {
        const double a = record[j - 1] - half;
        const double b = record[j] - half;
        if (a * b <= 0.0 && a != b)
            return (static_cast<double>(j - 1) + a / (a - b)) * step;
    }
    throw std::runtime_error("the record never crosses half its swing");
}

}  // namespace truce
