// Trim bench on transistors
#include <sys/resource.h>

#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>

#include "Vtruce_trim.h"
#include "figures.hpp"
#include "output_network.hpp"
#include "reduce.hpp"
#include "settings.hpp"
#include "spice.hpp"
#include "trim_rtl.hpp"
#include "verilated.h"

namespace fs = std::filesystem;
using namespace truce;
using namespace truce::trim;

namespace {

constexpr double ckpar_period = 1.0 / 187.5e6;
constexpr double first_edge = 20e-9;
constexpr double max_step = 20e-9;
// The sequencer holds settled low for BIAS_WAIT cycles after the cells that are on change
constexpr int bias_wait_cycles = 256;
constexpr int edge_limit = 20000;

void progress(const std::string& text) { std::cout << "truce_trim: " << text << std::endl; }

std::string environment(const char* name)
{
    const char* value = std::getenv(name);
    if (!value || !*value)
        throw std::runtime_error(std::string("environment variable ") + name + " is not set");
    return value;
}

double cpu_seconds()
{
    rusage usage{};
    getrusage(RUSAGE_SELF, &usage);
    return static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
           1e-6 * static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string seconds(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.15g", value);
    return text;
}

std::string leg_port(int unit, int leg) { return "trim" + std::to_string(unit) + "_" + std::to_string(leg); }

// Static controls and thermometric legs, each behind its own source and resistor
struct Controls {
    std::map<std::string, bool> level;
    std::map<std::string, std::string> ohms;

    void add(const std::string& port, bool high, const std::string& resistance)
    {
        level[port] = high;
        ohms[port] = resistance;
    }
};

Controls initial_controls()
{
    Controls controls;
    controls.add("bias_en", true, "1k");
    controls.add("trim_en", false, "1k");
    controls.add("cmp_ck", false, "1k");
    controls.add("ref_offset0", false, "1k");
    controls.add("ref_offset1", false, "1k");
    for (int cell = 0; cell < cell_count; ++cell)
        for (const char* port : {"gp", "gn", "cen"})
            controls.add(port + std::to_string(cell), false, "200");
    for (int unit = 0; unit < unit_count; ++unit)
        controls.add("sense" + std::to_string(unit), false, "200");
    for (int unit = 0; unit < unit_count; ++unit)
        for (int leg = 0; leg < code_count - 1; ++leg)
            controls.add(leg_port(unit, leg), leg < reset_code, "1k");
    return controls;
}

void write_deck(const fs::path& path, const std::string& header, const std::string& netlist,
                const std::string& wire_loads, double vdd, const Controls& controls)
{
    std::ofstream out(path);
    out << "* Truce trim bench\n\n";
    out << ".include " << header << "\n";
    out << ".include " << netlist << "\n";
    out << ".include " << wire_loads << "\n\n";

    OutputNetwork network;
    network.vdd = vdd;
    network.array_supply = true;
    write_output_network(out, network);

    // Logic and register outputs, with 10 fF of wire on cmp_ck
    // The legs have a source each. Decoded from one code source a unit by behavioural sources, they
    // cost 13 % more CPU for the same iterations and answers.
    for (const auto& [port, high] : controls.level) {
        out << "v" << port << " " << port << "_src 0 " << (high ? number(vdd) : "0") << "\n";
        out << "r" << port << " " << port << "_src " << port << " " << controls.ohms.at(port) << "\n";
    }
    out << "ccmp_ck cmp_ck 0 10f\n\n";

    // Time as a node, so a pause can wait for it without setting a breakpoint
    out << "bclock tclock 0 v = time\n\n";

    out << ".options klu\n";
    out << ".end\n";
    if (!out)
        throw std::runtime_error("cannot write " + path.string());
}

class Bench {
public:
    Bench(Spice& spice, double vdd) : spice_(spice), vdd_(vdd), controls_(initial_controls()) { codes_.fill(reset_code); }

    void set(const std::string& port, bool high)
    {
        bool& level = controls_.level.at(port);
        if (level == high)
            return;
        level = high;
        spice_.command("alter v" + port + " = " + (high ? number(vdd_) : "0"));
    }

    void set_code(int unit, int code)
    {
        if (code < 0 || code >= code_count)
            throw std::runtime_error("trim code " + std::to_string(code) + " is outside 0 to 10");
        if (codes_[unit] == code)
            return;
        codes_[unit] = code;
        for (int leg = 0; leg < code_count - 1; ++leg)
            set(leg_port(unit, leg), leg < code);
    }

    void set_codes(const TrimCodes& codes)
    {
        for (int unit = 0; unit < unit_count; ++unit)
            set_code(unit, codes[unit]);
    }

    // Every cell on and steered into padn, as in a long run of ones with every sign 0
    void mission(const TrimCodes& codes)
    {
        set("trim_en", false);
        for (int unit = 0; unit < unit_count; ++unit)
            set("sense" + std::to_string(unit), false);
        for (int cell = 0; cell < cell_count; ++cell) {
            set("gp" + std::to_string(cell), false);
            set("gn" + std::to_string(cell), true);
            set("cen" + std::to_string(cell), true);
        }
        set_codes(codes);
    }

    // Every cell off but the unit under trim, which the sense switch steers into sns
    void trim_state(int sensed, const TrimCodes& codes)
    {
        for (int cell = 0; cell < cell_count; ++cell) {
            set("gp" + std::to_string(cell), false);
            set("gn" + std::to_string(cell), false);
            set("cen" + std::to_string(cell), cell == sensed);
        }
        for (int unit = 0; unit < unit_count; ++unit)
            set("sense" + std::to_string(unit), unit == sensed);
        set("trim_en", true);
        set_codes(codes);
    }

    UnitCurrents unit_currents()
    {
        UnitCurrents current{};
        for (int unit = 0; unit < unit_count; ++unit)
            current[unit] = spice_.last("vmeter_src" + std::to_string(unit) + "#branch");
        return current;
    }

    double cell_total()
    {
        double total = 0.0;
        for (int cell = 0; cell < cell_count; ++cell)
            total += spice_.last("vmeter_src" + std::to_string(cell) + "#branch");
        return total;
    }

    // Mission weights, checked against the current that the terminations deliver
    UnitCurrents mission_currents(const TrimCodes& codes)
    {
        mission(codes);
        spice_.command("op");
        double cells = cell_total();
        double pads = -spice_.last("varray#branch");
        if (!(std::fabs(cells - pads) <= 1e-4 * pads))
            throw std::runtime_error("the cells carry " + number(cells * 1e3) + " mA but the pads deliver " +
                                     number(pads * 1e3) + " mA");
        return unit_currents();
    }

    const Controls& controls() const { return controls_; }

    // Every source back at its level, once the circuit that held the changes is gone
    void resync()
    {
        for (const auto& [port, high] : controls_.level)
            spice_.command("alter v" + port + " = " + (high ? number(vdd_) : "0"));
    }

private:
    Spice& spice_;
    double vdd_;
    Controls controls_;
    TrimCodes codes_{};
};

struct LoopResult {
    TrimCodes codes{};
    TrimCodes search_codes{};
    int threshold = 0;
    std::array<int, unit_count> quarters{};
    std::uint8_t failed = 0;
    bool decision_timeout = false, loop_timeout = false;
    int decisions = 0, edges = 0, pauses = 0, balanced = 0;
};

// What the loop drives into the analog side
struct Drive {
    bool trim_en = false, cmp_ck = false;
    unsigned sense = 0, ref_offset = 0;
    TrimCodes codes{};
    bool operator==(const Drive&) const = default;
};

// Verilated truce_trim with the register block and the sequencer's bias wait around it
class Loop {
public:
    Loop()
    {
        context_.randReset(0);
        logic_ = std::make_unique<Vtruce_trim>(&context_, "truce_trim");
        reset(*logic_);
        drive_.codes.fill(reset_code);
    }

    ~Loop() { logic_->final(); }

    // One rising edge of ckpar with the comparator levels sampled there
    void clock(bool done, bool out)
    {
        unsigned enabled = (logic_->trim_en ? 0x80u : 0u) | logic_->sense;
        bool changed = enabled != enabled_seen_;
        logic_->cmp_done = done;
        logic_->cmp_out = out;
        logic_->settled = !changed && wait_ == 0;
        logic_->start = edges_ >= 2;
        logic_->ckpar = 1;
        logic_->eval();
        logic_->ckpar = 0;
        logic_->eval();
        ++edges_;

        // Registers take the code one cycle after the loop writes it
        if (pending_)
            drive_.codes[pending_unit_] = pending_code_;
        pending_ = logic_->code_write;
        pending_unit_ = logic_->code_unit;
        pending_code_ = logic_->code_value;
        if (changed)
            wait_ = bias_wait_cycles - 1;
        else if (wait_ > 0)
            --wait_;
        enabled_seen_ = enabled;

        if (logic_->cmp_ck && !drive_.cmp_ck)
            ++decisions_;

        // The last search code of every unit is back in its register when trim_en falls
        if (drive_.trim_en && !logic_->trim_en)
            search_codes_ = drive_.codes;
        drive_.trim_en = logic_->trim_en;
        drive_.cmp_ck = logic_->cmp_ck;
        drive_.sense = logic_->sense;
        drive_.ref_offset = logic_->ref_offset;
    }

    bool finished() const { return logic_->done && !pending_; }
    const Drive& drive() const { return drive_; }
    int edges() const { return edges_; }

    LoopResult result() const
    {
        LoopResult result;
        result.codes = drive_.codes;
        result.search_codes = search_codes_;
        result.threshold = logic_->threshold;
        for (int unit = 0; unit < unit_count; ++unit)
            result.quarters[unit] = (logic_->quarters >> (2 * unit)) & 3;
        result.failed = logic_->failed;
        result.decision_timeout = logic_->decision_timeout;
        result.loop_timeout = logic_->loop_timeout;
        result.decisions = decisions_;
        result.edges = edges_;
        return result;
    }

private:
    VerilatedContext context_;
    std::unique_ptr<Vtruce_trim> logic_;
    Drive drive_;
    TrimCodes search_codes_{};
    bool pending_ = false;
    int pending_unit_ = 0, pending_code_ = reset_code;
    unsigned enabled_seen_ = 0;
    int wait_ = 0, edges_ = 0, decisions_ = 0;
};

// Decisions of the search against the reference, and of the placement against the raised reference
struct Trace {
    std::ofstream search, placement;
    std::vector<Decision> decisions;
    std::ostream* row = nullptr;
    double input = 0.0;
};

// Each unit's loop runs on a circuit of its own, the netlist without the other units' legs and the
// array's other cells, which carry no current while the unit is under trim. The kit draws mismatch
// in netlist order, so every device of that circuit takes the draw of its twin in the whole one.
class LoopCircuits {
public:
    LoopCircuits(Spice& spice, const fs::path& dir, const std::string& header, const fs::path& netlist,
                 const std::string& wire_loads, double vdd)
        : spice_(spice), dir_(dir), header_(header), wire_loads_(wire_loads), vdd_(vdd)
    {
        std::ifstream in(netlist);
        if (!in)
            throw std::runtime_error("cannot read " + netlist.string());
        std::ostringstream text;
        text << in.rdbuf();
        netlist_ = text.str();
        for (const auto& name : mismatch_vectors(netlist_, placed))
            drawn_[name] = spice_.last(name);
    }

    int unit() const { return unit_; }

    // A unit's trim state on its own circuit, once its loop is over: current, cascode drain and
    // reference less sense voltage at codes 0, 5 and 10 and at the codes where the search ended,
    // and the reference with each offset leg if asked
    struct Reading {
        double current = 0.0, drain = 0.0, input = 0.0;
    };

    void measure(int search, bool offsets)
    {
        if (unit_ < 0)
            throw std::logic_error("no loop circuit to measure");
        auto level = [&](const std::string& port, bool high) {
            spice_.command("alter v" + port + " = " + (high ? number(vdd_) : "0"));
        };
        level("trim_en", true);
        level("cmp_ck", false);
        level("ref_offset0", false);
        level("ref_offset1", false);
        for (int unit = 0; unit < unit_count; ++unit) {
            level("sense" + std::to_string(unit), unit == unit_);
            level("cen" + std::to_string(unit), unit == unit_);
        }
        spice_.command("option reltol=1e-4");

        std::string u = std::to_string(unit_);
        std::set<int> codes{0, reset_code, code_count - 1, search};
        if (search + 1 < code_count)
            codes.insert(search + 1);
        for (int code : codes) {
            for (int leg = 0; leg < code_count - 1; ++leg)
                level(leg_port(unit_, leg), leg < code);
            spice_.command("op");
            readings_[unit_][code] = {spice_.last("vmeter_src" + u + "#branch"), spice_.last("v(xarray.com" + u + ")"),
                                      spice_.last("v(ref)") - spice_.last("v(sns)")};
        }

        // The reference alone and with each offset leg
        if (!offsets)
            return;
        reference_[0] = spice_.last("v(ref)");
        for (int leg = 0; leg < 2; ++leg) {
            level("ref_offset" + std::to_string(leg), true);
            spice_.command("op");
            reference_[leg + 1] = spice_.last("v(ref)");
            level("ref_offset" + std::to_string(leg), false);
        }
    }

    const Reading& reading(int unit, int code) const
    {
        auto found = readings_[unit].find(code);
        if (found == readings_[unit].end())
            throw std::runtime_error("unit " + std::to_string(unit) + " was not measured at code " +
                                     std::to_string(code));
        return found->second;
    }

    // The reference less its voltage with each offset leg on
    std::array<double, 2> offset_volts() const { return {reference_[0] - reference_[1], reference_[0] - reference_[2]}; }

    // Load the circuit of a unit with the bench's controls, in place of the last one, and start
    // its transient from its operating point
    void load(int unit, const Controls& controls, double stop)
    {
        std::string name = "loop" + std::to_string(unit);
        std::string netlist = loop_netlist(netlist_, unit);
        {
            std::ofstream out(dir_ / (name + ".spice"));
            out << netlist;
            if (!out)
                throw std::runtime_error("cannot write " + (dir_ / (name + ".spice")).string());
        }
        write_deck(dir_ / (name + ".sp"), header_, (dir_ / (name + ".spice")).string(), wire_loads_, vdd_, controls);
        release();
        spice_.command("destroy all");
        spice_.command("source " + (dir_ / (name + ".sp")).string());
        unit_ = unit;
        for (const auto& vector : mismatch_vectors(netlist, placed))
            spice_.command("alter " + vector + " = " + seconds(drawn_.at(vector)));
        spice_.command("option noopiter");
        spice_.command("option reltol=1e-3");
        spice_.command("save v(cmp_out) v(cmp_done) v(sns) v(ref) v(tclock)");
        spice_.command("delete all");
        spice_.command("stop when v(tclock) > 0");
        spice_.command("tran 1n " + seconds(stop) + " 0 " + seconds(max_step));
    }

    // Back to the whole circuit
    void release()
    {
        if (unit_ < 0)
            return;
        spice_.command("rusage all");
        spice_.command("remcirc");
        unit_ = -1;
    }

private:
    inline static const std::vector<std::pair<std::string, std::string>> placed = {
        {"bias", "xbias"}, {"drv_sources", "xsources"}, {"drv_array", "xarray"}, {"trim_comp", "xcomp"}};
    Spice& spice_;
    fs::path dir_;
    std::string header_, wire_loads_, netlist_;
    double vdd_;
    std::map<std::string, double> drawn_;
    int unit_ = -1;
    std::array<std::map<int, Reading>, unit_count> readings_{};
    std::array<double, 3> reference_{};
};

struct Levels {
    bool done = false, out = false;
    bool operator==(const Levels&) const = default;
};

// Verilated trim loop stepped on ckpar edges against one running transient. The transient
// pauses at each edge while anything moves. Once the drive and a comparator at rest have been
// still for an edge, the logic runs ahead with the comparator held until its drive changes, and
// the transient is then checked at every edge it skipped.
LoopResult run_loop(Spice& spice, Bench& bench, LoopCircuits& circuits, double vdd, Trace& trace)
{
    constexpr int quiet_edges = 1;
    constexpr int skip_limit = 400;
    double origin = 0.0;
    auto time_of = [&](int edge) { return first_edge + edge * ckpar_period - origin; };
    auto levels = [&](int edge) {
        double t = time_of(edge);
        return Levels{spice.at("cmp_done", t) > vdd / 2.0, spice.at("cmp_out", t) > vdd / 2.0};
    };
    // A pause on time sets a breakpoint, after which ngspice restarts at a tenth of its step. Pause
    // on the clock node instead while the comparator settles, and on time only where the drive is
    // known to change.
    int pauses = 0;
    auto pause_at = [&](int edge, bool exact) {
        spice.command("delete all");
        spice.command(std::string("stop when ") + (exact ? "time" : "v(tclock)") + " > " + seconds(time_of(edge)));
        spice.command("resume");
        ++pauses;
    };

    // A latch still balanced an edge after cmp_ck rose is resolved in steps of at most 20 ps. At the
    // idle step gear integration holds a balanced latch at mid-rail, where a real one is tipped by its
    // noise, and a decision can then hang until the loop times out.
    auto resolve_to = [&](int edge) {
        double end = time_of(edge);
        for (double t = spice.last("time"); t < end; t = spice.last("time")) {
            spice.command("delete all");
            spice.command("stop when time > " + seconds(std::min(t + 20e-12, end)));
            spice.command("resume");
            ++pauses;
        }
    };

    Loop loop;
    Drive applied = loop.drive();
    int clock_edge = 0, balanced = 0;
    // A control that moves at a pause is a step behind its resistor. Take one 5 ps step past every
    // edge of cmp_ck, because ngspice would otherwise carry on with the idle step and could resolve
    // a whole decision inside one implicit step. Without it on the falling edge, ff took about
    // 45 % more iterations.
    auto apply = [&](const Drive& drive, int edge) {
        if (drive == applied)
            return false;
        bench.set("trim_en", drive.trim_en);
        bench.set("cmp_ck", drive.cmp_ck);
        bench.set("ref_offset0", drive.ref_offset & 1u);
        bench.set("ref_offset1", drive.ref_offset & 2u);
        for (int unit = 0; unit < unit_count; ++unit) {
            bool sensed = (drive.sense >> unit) & 1u;
            bench.set("sense" + std::to_string(unit), sensed);
            bench.set("cen" + std::to_string(unit), sensed);
        }
        bench.set_codes(drive.codes);
        if (drive.cmp_ck && !applied.cmp_ck)
            for (int unit = 0; unit < unit_count; ++unit)
                if ((drive.sense >> unit) & 1u) {
                    trace.input = spice.last("v(ref)") - spice.last("v(sns)");
                    trace.row = drive.ref_offset ? &trace.placement : &trace.search;
                    *trace.row << loop.edges() << "," << unit << "," << drive.codes[unit] << ",";
                    if (drive.ref_offset)
                        *trace.row << drive.ref_offset << ",";
                    *trace.row << number(1e3 * trace.input) << ",";
                }
        bool clock_moved = drive.cmp_ck != applied.cmp_ck;
        if (drive.cmp_ck && !applied.cmp_ck)
            clock_edge = edge;
        applied = drive;

        // A unit comes under trim on its own circuit, which starts settled at this edge
        for (int unit = 0; unit < unit_count; ++unit)
            if (((drive.sense >> unit) & 1u) && unit != circuits.unit()) {
                if (circuits.unit() >= 0)
                    circuits.measure(drive.codes[circuits.unit()], false);
                origin += time_of(edge);
                circuits.load(unit, bench.controls(), time_of(edge_limit));
                return true;
            }
        if (clock_moved) {
            spice.command("delete all");
            spice.command("stop when time > " + seconds(spice.last("time") + 5e-12));
            spice.command("resume");
        }
        return true;
    };

    spice.command("option reltol=1e-3");
    spice.command("save v(cmp_out) v(cmp_done) v(sns) v(ref) v(tclock)");
    spice.command("stop when time > " + seconds(time_of(0)));
    spice.command("tran 1n " + seconds(time_of(edge_limit)) + " 0 " + seconds(max_step));

    int edge = 0, quiet = 0, still = 0;
    Levels previous;
    for (;;) {
        if (loop.edges() >= edge_limit)
            throw std::runtime_error("the trim loop ran past " + std::to_string(edge_limit) + " ckpar edges");

        // Sample the comparator and clock the logic
        Levels now = levels(edge);
        if (applied.cmp_ck && now.done && !previous.done && trace.row) {
            *trace.row << now.out << "\n";
            trace.decisions.push_back({trace.input, now.out});
            trace.row = nullptr;
        }
        loop.clock(now.done, now.out);
        if (loop.finished())
            break;
        quiet = apply(loop.drive(), edge) ? 0 : quiet + 1;
        still = now == previous ? still + 1 : 0;
        previous = now;

        // A comparator at rest shows done with its clock high and not done with it low
        bool rest = now.done == applied.cmp_ck;
        if (applied.cmp_ck && !now.done && edge > clock_edge) {
            balanced += edge == clock_edge + 1;
            resolve_to(++edge);
            continue;
        }
        if (quiet < quiet_edges || still < quiet_edges || !rest) {
            pause_at(++edge, false);
            continue;
        }

        // Run ahead with the comparator held, then check it stayed so
        int last = edge;
        bool moved = false;
        while (!moved && last - edge < skip_limit) {
            ++last;
            loop.clock(now.done, now.out);
            moved = loop.finished() || !(loop.drive() == applied);
        }
        pause_at(last, true);
        for (int skipped = edge + 1; skipped <= last; ++skipped)
            if (!(levels(skipped) == now))
                throw std::runtime_error("the comparator moved at ckpar edge " + std::to_string(skipped) +
                                         " while the loop ran ahead");
        edge = last;
        if (loop.finished())
            break;
        quiet = apply(loop.drive(), edge) ? 0 : quiet + 1;
        pause_at(++edge, false);
    }
    spice.command("delete all");
    LoopResult result = loop.result();
    circuits.measure(result.search_codes[circuits.unit()], true);
    circuits.release();
    bench.resync();
    result.pauses = pauses;
    result.balanced = balanced;
    return result;
}

}  // namespace

int main()
{
    try {
        // Read the run's environment
        fs::path root = fs::current_path();
        fs::path dir = environment("SIGNOFF_DIR");
        std::string header = fs::absolute(environment("SIGNOFF_HEADER")).string();
        std::string netlist = fs::absolute(environment("SIGNOFF_NETLIST")).string();
        double vdd = std::stod(environment("SIGNOFF_VDD"));
        if (!(vdd > 0.0))
            throw std::runtime_error("garbled SIGNOFF_VDD");
        std::string corner = environment("SIGNOFF_CORNER");
        const char* seed = std::getenv("SIGNOFF_SEED");
        progress("corner " + corner + ", vdd " + number(vdd) + " V, " + environment("SIGNOFF_TEMP") + " C, sample " +
                 (seed && *seed ? seed : "none"));
        fs::path wire_loads = root / "circuits" / "wire_loads.spice";
        if (!fs::exists(wire_loads))
            throw std::runtime_error("missing " + wire_loads.string());
        fs::create_directories(dir);

        // Load the circuit once, so every step sees this sample's mismatch
        write_deck(dir / "trim.sp", header, netlist, wire_loads.string(), vdd, initial_controls());
        Spice spice(dir / "trim_ngspice.log");
        spice.command("set ngbehavior=hsa");
        spice.command("set ng_nomodcheck");
        spice.command("set num_threads=1");
        progress("loading trim.sp");
        spice.command("source " + (dir / "trim.sp").string());
        Bench bench(spice, vdd);

        // Weights before trim
        // Go straight to gmin stepping at every operating point. About half of them needed it, and
        // skipping the plain Newton attempt cut the operating points at ff by a third (a fifth more at ss).
        TrimCodes start{};
        start.fill(reset_code);
        spice.command("option noopiter");
        spice.command("option reltol=1e-4");
        UnitCurrents before = bench.mission_currents(start);
        progress("unit 0 carries " + number(before[0] * 1e3) + " mA at the reset code in mission, " +
                 number(cpu_seconds()) + " s of CPU so far");

        // Trim loop from every cell off
        bench.trim_state(-1, start);
        bench.set("trim_en", false);
        progress("running the trim loop");
        double loop_start = cpu_seconds();
        Trace trace;
        trace.search.open(dir / "decisions.csv");
        trace.placement.open(dir / "placement.csv");
        trace.search << "edge,unit,code,ref_less_sns_mv,cmp_out\n";
        trace.placement << "edge,unit,code,ref_offset,ref_less_sns_mv,cmp_out\n";
        LoopCircuits circuits(spice, dir, header, netlist, wire_loads.string(), vdd);
        LoopResult loop = run_loop(spice, bench, circuits, vdd, trace);
        progress("the loop took " + std::to_string(loop.edges) + " ckpar edges, " + std::to_string(loop.decisions) +
                 " decisions (" + std::to_string(loop.balanced) + " still balanced an edge later), " +
                 std::to_string(loop.pauses) + " pauses and " + number(cpu_seconds() - loop_start) + " s of CPU");
        if (loop.decision_timeout || loop.loop_timeout)
            throw std::runtime_error("the trim loop timed out");
        int failed = failed_units(loop.codes);
        int flagged = 0;
        for (int unit = 0; unit < unit_count; ++unit)
            flagged += (loop.failed >> unit) & 1;
        if (flagged != failed)
            throw std::runtime_error("the loop flags " + std::to_string(flagged) + " failed units but " +
                                     std::to_string(failed) + " codes end at a limit");

        // Weights after trim
        spice.command("option reltol=1e-4");
        UnitCurrents after = bench.mission_currents(loop.codes);
        progress("mission weights done at " + number(cpu_seconds()) + " s of CPU");

        // Trim state of each unit at its final code, its cascode drain at codes 0, 5 and 10, and where
        // it crosses the reference, from its own circuit
        UnitCurrents trimmed{};
        std::array<double, 3> drain{INFINITY, INFINITY, INFINITY};
        const std::array<int, 3> drain_codes{0, reset_code, code_count - 1};
        std::array<double, unit_count> position{};
        double steps = 0.0;
        for (int unit = 0; unit < unit_count; ++unit) {
            trimmed[unit] = circuits.reading(unit, loop.codes[unit]).current;
            for (std::size_t i = 0; i < drain_codes.size(); ++i)
                drain[i] = std::min(drain[i], circuits.reading(unit, drain_codes[i]).drain);
            double bottom = circuits.reading(unit, 0).input;
            double top = circuits.reading(unit, code_count - 1).input;
            position[unit] = crossing_code(loop.codes[unit], circuits.reading(unit, loop.codes[unit]).input, bottom, top);
            steps += (top - bottom) / (code_count - 1);
        }
        UnitCurrents difference = trim_to_mission_pct(after, trimmed);
        double step = steps / unit_count;
        std::array<double, 2> offset_steps{};
        for (int leg = 0; leg < 2; ++leg)
            offset_steps[leg] = circuits.offset_volts()[leg] / step;

        // Figures
        for (int unit = 0; unit < unit_count; ++unit)
            std::printf("code%d = %d\n", unit, loop.codes[unit]);
        for (int unit = 0; unit < unit_count; ++unit)
            std::printf("search_code%d = %d\n", unit, loop.search_codes[unit]);
        for (int unit = 0; unit < unit_count; ++unit)
            std::printf("quarter%d = %d\n", unit, loop.quarters[unit]);
        std::printf("threshold_quarters = %d\n", loop.threshold);
        for (int unit = 0; unit < unit_count; ++unit)
            std::printf("trim_to_mission%d_pct = %.4f\n", unit, difference[unit]);
        std::printf("error_before_pct = %.3f\n", worst_weight_error_pct(before));
        std::printf("error_after_pct = %.3f\n", worst_weight_error_pct(after));
        std::printf("failed_cells = %d\n", failed);
        std::printf("trim_to_mission_spread_pct = %.4f\n", spread(difference));
        std::printf("cascode_drain_code0_v = %.4f\n", drain[0]);
        std::printf("cascode_drain_code5_v = %.4f\n", drain[1]);
        std::printf("cascode_drain_code10_v = %.4f\n", drain[2]);
        for (int unit = 0; unit < unit_count; ++unit)
            std::printf("position%d_code = %.3f\n", unit, position[unit]);
        std::printf("step_mv = %.3f\n", 1e3 * step);
        std::printf("offset0_steps = %.4f\n", offset_steps[0]);
        std::printf("offset1_steps = %.4f\n", offset_steps[1]);
        std::printf("comparator_threshold_mv = %.3f\n", 1e3 * comparator_threshold(trace.decisions));
        std::printf("decisions = %d\n", loop.decisions);
        std::printf("cpu_s = %.1f\n", cpu_seconds());
        std::fflush(stdout);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "truce_trim: " << error.what() << std::endl;
        return 1;
    }
}
