// Block characterisation for the link model
#include "characterise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "eye.hpp"
#include "lane_deck.hpp"
#include "output_network.hpp"

namespace truce {

namespace {

constexpr double clock_edge = 30e-12;
constexpr double data_edge = 50e-12;
constexpr double pad_farads = 200e-15;
constexpr double load_ohms = 100.0;

// Stream edges fall on ck falling edges, a whole number of ck periods apart
constexpr double rise_periods = 1.5;
constexpr double fall_periods = 4.5;
constexpr double stop_periods = 7.5;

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
    plan.rise_edge = clock_edge / 2.0 + rise_periods * ck_period;
    plan.fall_edge = clock_edge / 2.0 + fall_periods * ck_period;
    plan.stop = stop_periods * ck_period;
    plan.step = unit_interval / 100.0;
    plan.samples = static_cast<std::size_t>(std::floor(0.9 * (plan.fall_edge - plan.rise_edge) / plan.step));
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

void write_edge_deck(std::ostream& out, const CharacterisationDeck& deck, const EdgePlan& plan)
{
    for (int cell = 0; cell < cell_count; ++cell)
        if (deck.scales[cell].empty())
            throw std::invalid_argument("no predriver scale for cell " + std::to_string(cell));

    const double vdd = deck.vdd;
    const Taps taps = long_preset();

    out << "* Truce characterisation, pad edges of each cell scale\n\n";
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

    // The mux selects hi while ck is high and lo while it is low, so each input changes
    // while the other one is selected and the stream moves on a ck falling edge.
    auto level = [&](double t, int bit) { return seconds(t) + " " + (bit ? number(vdd) : "0"); };
    double lo_rise = plan.rise_edge - ck_period / 4.0;
    double hi_rise = plan.rise_edge + ck_period / 4.0;
    double lo_fall = plan.fall_edge - ck_period / 4.0;
    double hi_fall = plan.fall_edge + ck_period / 4.0;
    out << "vlo lo_src 0 pwl(0 0 " << level(lo_rise, 0) << " " << level(lo_rise + data_edge, 1) << " "
        << level(lo_fall, 1) << " " << level(lo_fall + data_edge, 0) << ")\n";
    out << "rlo lo_src lo 200\n";
    out << "vhi hi_src 0 pwl(0 0 " << level(hi_rise, 0) << " " << level(hi_rise + data_edge, 1) << " "
        << level(hi_fall, 1) << " " << level(hi_fall + data_edge, 0) << ")\n";
    out << "rhi hi_src hi 200\n\n";

    // The pre and post streams stay low
    out << "rpre 0 spre 1k\nrpreb high spreb 1k\nrpost 0 spost 1k\nrpostb high spostb 1k\n\n";

    // One stream with the long preset's selections, except that cells 7 and 8 move from pre to
    // main, so it carries ten selected predrivers where the preset has eight. A cell under test
    // drives its own output stage; the other predrivers drive their own wire alone.
    out << "xmain hi lo ck_b ckb_b 0 smain smainb vdd 0 mux2_fr\n";
    out << "xwl_main smain smainb 0 wl_mux2_fr\n";
    for (int cell = 0; cell < cell_count; ++cell) {
        auto found = std::find(edge_cells.begin(), edge_cells.end(), cell);
        bool tested = found != edge_cells.end();
        CellTap tap = tested ? CellTap{Tap::main, false} : taps[cell];
        std::string c = std::to_string(cell);
        std::string copy = tested ? "_" + std::to_string(found - edge_cells.begin()) : "";
        std::string outputs = tested ? "gp" + c + copy + " gn" + c + copy + " cen" + c + copy
                                     : "pgp" + c + " pgn" + c + " pcen" + c;
        auto pin = [](bool high) { return high ? " tie_high" : " tie_low"; };
        out << "xpredrv" << c << " spre spreb smain smainb spost spostb" << pin(tap.tap == Tap::pre)
            << pin(tap.tap == Tap::main) << pin(tap.tap == Tap::post) << pin(tap.sign)
            << (cell < unit_count ? " tie_low " : " 0 ") << outputs << " vdd 0 predrv scale="
            << deck.scales[cell] << "\n";
        out << "xwl_predrv" << c << " " << outputs << " 0 wl_predrv\n";
    }
    out << "\n";

    // One bias and one source block at the reset code feed the six arrays
    out << "iiref 0 iref 100u\n";
    out << "riref iref 0 1meg\n";
    out << "xbias iref tie_high vbn vbc vdd 0 bias\n";
    out << "xwl_bias vbn vbc 0 wl_bias\n";
    out << "xsources vbn " << list("src", cell_count) << " srcref";
    for (int unit = 0; unit < unit_count; ++unit)
        for (int leg = 0; leg < code_count - 1; ++leg)
            out << (leg < reset_code ? " tie_high" : " tie_low");
    out << " vdd 0 drv_sources\n";
    out << "xwl_sources " << list("src", cell_count) << " srcref 0 wl_drv_sources\n\n";

    // Each array carries its cell under test alone. The sources of cells 1 to 6 and the
    // reference cell end in the first array, where those cells are off; every other source
    // input sits at ground, as an off cell's source node does.
    for (std::size_t copy = 0; copy < edge_cells.size(); ++copy) {
        const int tested = edge_cells[copy];
        const std::string s = "_" + std::to_string(copy);
        out << "* scale " << copy << ", cell " << tested << "\n";
        out << "xarray" << s;
        for (int cell = 0; cell < cell_count; ++cell) {
            bool parked = copy == 0 && cell >= 1 && cell < unit_count;
            out << " " << (cell == tested || parked ? "src" + std::to_string(cell) : std::string("0"));
        }
        out << (copy == 0 ? " srcref\n" : " 0\n");
        for (const char* port : {"gp", "gn", "cen"}) {
            out << "+";
            for (int cell = 0; cell < cell_count; ++cell)
                out << " " << (cell == tested ? port + std::to_string(cell) + s : std::string("tie_low"));
            out << "\n";
        }
        out << "+";
        for (int unit = 0; unit < unit_count; ++unit)
            out << " tie_low";
        out << " tie_low vbc sns" << s << " ref" << s << " padp" << s << " padn" << s << " vdd 0 drv_array\n";
        out << "xcomp" << s << " sns" << s << " ref" << s << " tie_low tie_low cmp_out" << s << " cmp_done" << s
            << " vdd 0 trim_comp\n";
        out << "xwl_comp" << s << " cmp_out" << s << " cmp_done" << s << " 0 wl_trim_comp\n";
        out << "cpadp" << s << " padp" << s << " 0 " << number(pad_farads) << "\n";
        out << "cpadn" << s << " padn" << s << " 0 " << number(pad_farads) << "\n";
        out << "rload" << s << " padp" << s << " padn" << s << " " << number(load_ohms) << "\n\n";
    }

    // The finest cell swings 3 mV, so the tolerance is tighter than the lane's 2e-3.
    // Gmin stepping stays on here. Without it, the transient operating point of six extracted arrays
    // ran for over 20 CPU-minutes at tt, where gmin stepping finds the started bias in seconds at tt,
    // ss and ff.
    out << ".options method=gear klu bypass=1 reltol=1e-3\n";
    out << ".save v(ck) v(smain)";
    for (std::size_t copy = 0; copy < edge_cells.size(); ++copy)
        out << " v(padp_" << copy << ") v(padn_" << copy << ")";
    out << "\n";
    out << ".tran 1p " << seconds(plan.stop) << " 0 10p\n";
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

void read_edges(const RawPlot& plot, double vdd, const EdgePlan& plan, model::Blocks& blocks)
{
    if (plan.samples < 2 || !(plan.step > 0.0))
        throw std::invalid_argument("edge plan holds no samples");
    const auto& time = plot.vector("time");
    if (time.empty() || time.back() < plan.fall_edge + static_cast<double>(plan.samples) * plan.step)
        throw std::runtime_error("edge transient stopped early");
    Waveform ck{time, plot.vector("v(ck)")};

    // Reference both edges to ck falling through half the supply at the lane's clock pin
    const double window = ck_period / 4.0;
    double rise_edge = crossing(ck, vdd / 2.0, false, plan.rise_edge, window);
    double fall_edge = crossing(ck, vdd / 2.0, false, plan.fall_edge, window);
    if (std::isnan(rise_edge) || std::isnan(fall_edge))
        throw std::runtime_error("ck does not fall near the selecting edges");

    blocks.edge_code = reset_code;
    blocks.pad_farads = pad_farads;
    blocks.load_ohms = load_ohms;
    for (std::size_t copy = 0; copy < edge_cells.size(); ++copy) {
        const std::string s = "_" + std::to_string(copy);
        const std::string name = "scale " + std::to_string(copy);

        // The stream must follow the selecting edge within 3/4 of a ck period, and must not move in
        // the half period before it, where a data change would show
        Waveform stream{time, plot.vector("v(smain)")};
        const double late = 0.375 * ck_period;
        const double early = 0.25 * ck_period;
        double stream_rise = crossing(stream, vdd / 2.0, true, rise_edge + late, late);
        double stream_fall = crossing(stream, vdd / 2.0, false, fall_edge + late, late);
        if (std::isnan(stream_rise) || std::isnan(stream_fall))
            throw std::runtime_error(name + ": the main stream does not follow the selecting ck edges");
        if (!std::isnan(crossing(stream, vdd / 2.0, true, rise_edge - early, early)) ||
            !std::isnan(crossing(stream, vdd / 2.0, false, fall_edge - early, early)))
            throw std::runtime_error(name + ": the main stream moves ahead of the selecting ck edges");

        Waveform pad = difference(Waveform{time, plot.vector("v(padp" + s + ")")},
                                  Waveform{time, plot.vector("v(padn" + s + ")")});
        model::EdgeResponse& edge = blocks.edge[copy];
        edge.step = plan.step;
        edge.rise.resize(plan.samples);
        edge.fall.resize(plan.samples);
        for (std::size_t k = 0; k < plan.samples; ++k) {
            edge.rise[k] = sample(pad, rise_edge + static_cast<double>(k) * plan.step);
            edge.fall[k] = sample(pad, fall_edge + static_cast<double>(k) * plan.step);
        }

        // A rise goes from low to high and a fall back again
        if (!(edge.rise.front() < 0.0 && edge.rise.back() > 0.0 && edge.fall.front() > 0.0 && edge.fall.back() < 0.0))
            throw std::runtime_error(name + ": pad edges have the wrong sign");
    }
}

}  // namespace truce
