// Characterisation decks and their measurements
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <sstream>
#include <stdexcept>
#include <string>

#include "characterise.hpp"
#include "lane_deck.hpp"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

const fs::path cases = fs::path(TRUCE_SOURCE_DIR) / "tests" / "cases" / "lane";

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::size_t count(const std::string& text, const std::string& part)
{
    std::size_t found = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++found;
    return found;
}

// Known currents: unit u at code k carries 1.8 mA + k * 40 uA + u uA, sense 1 % less
double mission(int unit, int code) { return 1.8e-3 + code * 40e-6 + unit * 1e-6; }
double sensed(int unit, int code) { return 0.99 * mission(unit, code); }

// Sweep of codes 0 to 10: in mission every unit and fine cell, in trim the one unit into sns
truce::RawPlot sweep_plot(int trimmed)
{
    truce::RawPlot plot;
    plot.name = "DC transfer characteristic";
    auto add = [&](const std::string& name, auto value) {
        plot.variables.push_back(name);
        plot.columns.emplace_back();
        for (int code = 0; code < truce::code_count; ++code)
            plot.columns.back().push_back(value(code));
    };
    const bool sense = trimmed >= 0;
    add("v(v-sweep)", [](int code) { return static_cast<double>(code); });
    add("v(vdd)", [](int) { return 1.8; });
    add("v(sns)", [&](int code) { return sense ? 1.8 - 300.0 * sensed(trimmed, code) : 1.8; });
    add("v(ref)", [&](int) { return sense ? 1.8 - 310.0 * 2e-3 : 1.8; });
    for (int cell = 0; cell < truce::cell_count; ++cell)
        add("vmeter_src" + std::to_string(cell) + "#branch", [&](int code) {
            if (sense)
                return cell == trimmed ? sensed(cell, code) : 0.0;
            if (cell < truce::unit_count)
                return mission(cell, code);
            return 2e-3 / (1 << (cell - truce::unit_count + 1));
        });
    add("vmeter_srcref#branch", [&](int) { return sense ? 2e-3 : 0.0; });
    return plot;
}

// Reference cell alone at steps 0, 1 and 2: no leg, the 10 uA leg, the 20 uA leg
truce::RawPlot offset_plot(double small, double large)
{
    truce::RawPlot plot = sweep_plot(0);
    plot.columns[0] = {0.0, 1.0, 2.0};
    for (std::size_t i = 1; i < plot.columns.size(); ++i)
        plot.columns[i].resize(3, 0.0);
    auto& reference = plot.columns.back();
    reference = {2.01e-3, 2.01e-3 + small, 2.01e-3 + large};
    return plot;
}

std::vector<truce::RawPlot> current_plots()
{
    std::vector<truce::RawPlot> plots;
    plots.push_back(sweep_plot(-1));

    // 40 ohm and 1 pF differential, 10 MHz to 20 GHz
    truce::RawPlot ac;
    ac.name = "AC Analysis";
    ac.variables = {"frequency", "v(padp)", "v(padn)"};
    ac.columns.assign(3, {});
    ac.imaginary.assign(3, {});
    for (int i = 0; i <= 67; ++i) {
        double f = 1e7 * std::pow(10.0, i / 20.0);
        std::complex<double> z = 1.0 / (1.0 / 40.0 + std::complex<double>(0.0, 2 * M_PI * f * 1e-12));
        ac.columns[0].push_back(f);
        ac.imaginary[0].push_back(0.0);
        ac.columns[1].push_back(1.0 + z.real() / 2);
        ac.imaginary[1].push_back(z.imag() / 2);
        ac.columns[2].push_back(1.0 - z.real() / 2);
        ac.imaginary[2].push_back(-z.imag() / 2);
    }
    plots.push_back(ac);

    for (int unit = 0; unit < truce::unit_count; ++unit)
        plots.push_back(sweep_plot(unit));
    plots.push_back(offset_plot(9e-6, 19e-6));
    return plots;
}

// Known unit edges: a raised cosine of 60 ps from minus to plus half, halfway at its own time
struct KnownEdges {
    double half = 25e-3;
    double rise = 700e-12;
    double fall = 690e-12;
    double rise_after_fall = 670e-12;
    double fall_after_rise = 655e-12;
};

double raised(double t, double at)
{
    const double width = 60e-12;
    if (t <= at - width / 2.0)
        return 0.0;
    if (t >= at + width / 2.0)
        return 1.0;
    return 0.5 - 0.5 * std::cos(M_PI * (t - at + width / 2.0) / width);
}

struct EdgeCase {
    truce::Taps mission = truce::long_preset();
    double stream_delay = 60e-12;   // selecting ck edge to the main stream
    double sign = 1.0;              // -1 swaps the pads
    std::vector<int> stream_bits;   // bits the main stream carries, the plan's unless given
};

// Edge transient of the mission taps: every cell steps by its current times the unit's edge, pre a
// UI early, post a UI late, post2 two UIs late, a set sign taking the other edge of the pair
truce::RawPlot edge_plot(const truce::EdgePlan& plan, const truce::model::Blocks& blocks, const KnownEdges& known,
                         const EdgeCase& edge_case = {})
{
    const auto& bits = plan.bits;
    const auto& stream_bits = edge_case.stream_bits.empty() ? bits : edge_case.stream_bits;
    const long count = static_cast<long>(bits.size());
    auto bit = [&](const std::vector<int>& b, long k) { return k >= 0 && k < count ? b[static_cast<std::size_t>(k)] : 0; };
    const double ui = truce::unit_interval;

    truce::RawPlot plot;
    plot.name = "Transient Analysis";
    plot.variables = {"time", "v(ck)", "v(smain)", "v(padp)", "v(padn)"};
    plot.columns.assign(plot.variables.size(), {});
    for (double t = 0.0; t <= plan.stop + 5e-12; t += 1e-12) {
        const double phase = std::fmod(t - 15e-12 + truce::ck_period, truce::ck_period);
        double stream = 0.0;
        double pad = 0.0;
        for (long k = 0; k < count + 2; ++k) {
            const double at = plan.first_edge + static_cast<double>(k) * ui;
            stream += (bit(stream_bits, k) - bit(stream_bits, k - 1)) * raised(t, at + edge_case.stream_delay);
        }
        for (int cell = 0; cell < truce::cell_count; ++cell) {
            const auto& tap = edge_case.mission[static_cast<std::size_t>(cell)];
            if (tap.tap == truce::Tap::off)
                continue;
            const long lead = tap.tap == truce::Tap::pre    ? 1
                              : tap.tap == truce::Tap::main ? 0
                              : tap.tap == truce::Tap::post ? -1
                                                            : -2;
            const double weight = truce::model::current_weight(blocks, cell, truce::reset_code);
            auto state = [&](long k) { return bit(bits, k + lead) != static_cast<int>(tap.sign); };
            pad += weight * known.half * (state(-1) ? 1.0 : -1.0);
            for (long k = 0; k < count + 2; ++k) {
                if (state(k) == state(k - 1))
                    continue;
                const bool after = state(k - 1) != state(k - 2);
                const bool up = state(k);
                const double at = up ? (after ? known.rise_after_fall : known.rise)
                                     : (after ? known.fall_after_rise : known.fall);
                const double t0 = plan.first_edge + static_cast<double>(k) * ui;
                pad += weight * known.half * 2.0 * (up ? 1.0 : -1.0) * raised(t - t0, at);
            }
        }
        plot.columns[0].push_back(t);
        plot.columns[1].push_back(phase < truce::ck_period / 2.0 ? 1.8 : 0.0);
        plot.columns[2].push_back(1.8 * stream);
        plot.columns[3].push_back(1.2 + 0.5 * edge_case.sign * pad);
        plot.columns[4].push_back(1.2 - 0.5 * edge_case.sign * pad);
    }
    return plot;
}

truce::model::Blocks with_currents()
{
    truce::model::Blocks blocks;
    truce::read_currents(current_plots(), blocks);
    return blocks;
}

truce::CharacterisationDeck edge_deck(truce::Mode mode)
{
    truce::CharacterisationDeck deck;
    deck.scales = {"1", "1", "1", "1", "1", "1", "1", "0.5", "0.25", "0.125", "0.0625", "0.03125"};
    deck.header = "/run/header.spice";
    deck.netlist = "/run/cells.spice";
    deck.wire_loads = "/project/circuits/wire_loads.spice";
    deck.lane_file = (fs::path(TRUCE_SOURCE_DIR) / "circuits" / "lane.spice").string();
    deck.mission = truce::preset_settings(mode);
    deck.vdd = 1.71;
    return deck;
}

}  // namespace

TEST_CASE("current deck sweeps every unit through every code")
{
    truce::CharacterisationDeck deck;
    deck.header = "/run/header.spice";
    deck.netlist = "/run/cells.spice";
    deck.wire_loads = "/project/circuits/wire_loads.spice";
    deck.vdd = 1.71;
    std::ostringstream out;
    truce::write_current_deck(out, deck);
    std::string text = out.str();

    CHECK(text.rfind("* Truce characterisation", 0) == 0);
    CHECK(contains(text, ".include /run/header.spice\n.include /run/cells.spice\n"));
    CHECK(contains(text, "vsupply vdd 0 1.71\n"));

    // Every source drain has its meter, and every array and trim port its source
    for (int cell = 0; cell < truce::cell_count; ++cell) {
        std::string c = std::to_string(cell);
        CHECK(contains(text, "vmeter_src" + c + " cas" + c + " src" + c + " 0\n"));
        for (const char* port : {"gp", "gn", "cen"})
            CHECK(contains(text, "\nv" + std::string(port) + c + " " + port + c + "_src 0 "));
    }
    for (int unit = 0; unit < truce::unit_count; ++unit)
        for (int leg = 0; leg < 10; ++leg)
            CHECK(contains(text, "\nbtrim" + std::to_string(unit) + "_" + std::to_string(leg) + " trim"));

    // Long preset held at 1: main cells on gn, sign-1 cells on gp
    CHECK(contains(text, "vgn0 gn0_src 0 1.71\n"));
    CHECK(contains(text, "vgp0 gp0_src 0 0\n"));
    CHECK(contains(text, "vgp5 gp5_src 0 1.71\n"));
    CHECK(contains(text, "vgn7 gn7_src 0 0\n"));

    // Legs follow the code sources: leg 4 of unit 3 is on from code 5
    CHECK(contains(text, "btrim3_4 trim3_4_src 0 v = (v(code) + v(code3)) > 4.5 ? 1.71 : 0\n"));
    CHECK(contains(text, "rtrim3_4 trim3_4_src trim3_4 1k\n"));
    CHECK(contains(text, "vcode code 0 5\n"));

    // One mission sweep, one ac run to 20 GHz, then a trim sweep of each unit with its sense bit set
    CHECK(count(text, "\ndc vcode 0 10 1\n") == 1);
    CHECK(count(text, "\nac dec 20 10meg 20g\n") == 1);
    for (int unit = 0; unit < truce::unit_count; ++unit)
        CHECK(contains(text, "alter vsense" + std::to_string(unit) + " = 1.71\nalter vcen" + std::to_string(unit) +
                                 " = 1.71\ndc vcode" + std::to_string(unit) + " 0 10 1\n"));
    CHECK(count(text, "\nwrite currents.raw ") == truce::current_plots);
    CHECK(contains(text, "alter vtrim_en = 1.71\n"));

    // Offset legs low in mission and in the unit sweeps, then stepped alone after the last unit
    CHECK(contains(text, "xsources vbn src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref "
                         "ref_offset0 ref_offset1\n"));
    CHECK(contains(text, "voffset offset 0 0\n"));
    CHECK(contains(text, "bref_offset0 ref_offset0_src 0 v = v(offset) > 0.5 && v(offset) < 1.5 ? 1.71 : 0\n"));
    CHECK(contains(text, "bref_offset1 ref_offset1_src 0 v = v(offset) > 1.5 ? 1.71 : 0\n"));
    CHECK(contains(text, "rref_offset1 ref_offset1_src ref_offset1 1k\n"));
    CHECK(count(text, "\ndc voffset ") == 1);
    CHECK(contains(text, "alter vcen6 = 0\ndc voffset 0 2 1\nwrite currents.raw "));
}

TEST_CASE("currents, resistors and impedance from the plots")
{
    truce::model::Blocks blocks;
    truce::read_currents(current_plots(), blocks);

    CHECK_THAT(blocks.unit_current[0][0], WithinRel(1.8e-3, 1e-12));
    CHECK_THAT(blocks.unit_current[6][10], WithinRel(2.206e-3, 1e-12));
    CHECK_THAT(blocks.unit_current[3][5], WithinRel(mission(3, 5), 1e-12));
    CHECK_THAT(blocks.sense_current[4][7], WithinRel(sensed(4, 7), 1e-12));
    CHECK_THAT(blocks.fine_current[0], WithinRel(1e-3, 1e-12));
    CHECK_THAT(blocks.fine_current[4], WithinRel(2e-3 / 32, 1e-12));
    CHECK_THAT(blocks.reference_current, WithinRel(2e-3, 1e-12));
    CHECK_THAT(blocks.sense_ohms, WithinRel(300.0, 1e-9));
    CHECK_THAT(blocks.reference_ohms, WithinRel(310.0, 1e-9));

    CHECK_THAT(blocks.offset_current[0], WithinRel(9e-6, 1e-6));
    CHECK_THAT(blocks.offset_current[1], WithinRel(19e-6, 1e-6));

    REQUIRE(blocks.frequency.size() == 68);
    CHECK_THAT(blocks.frequency.front(), WithinRel(1e7, 1e-12));
    CHECK_THAT(std::abs(blocks.array_impedance.front()), WithinRel(40.0, 1e-3));
    CHECK(blocks.array_impedance.back().imag() < 0.0);
}

TEST_CASE("missing, reordered or garbled current plots fail")
{
    truce::model::Blocks blocks;

    // One plot short
    auto plots = current_plots();
    plots.pop_back();
    CHECK_THROWS_AS(truce::read_currents(plots, blocks), std::runtime_error);

    // Two trim sweeps swapped
    plots = current_plots();
    std::swap(plots[3], plots[4]);
    CHECK_THROWS_AS(truce::read_currents(plots, blocks), std::runtime_error);

    // A meter missing
    plots = current_plots();
    plots[0].variables[6] = "vmeter_other#branch";
    CHECK_THROWS_AS(truce::read_currents(plots, blocks), std::runtime_error);

    // A current that falls with the code, as swapped legs would give
    plots = current_plots();
    plots[4].columns[6][7] = 1.7e-3;
    CHECK_THROWS_AS(truce::read_currents(plots, blocks), std::runtime_error);

    // A sweep that stops short of code 10
    plots = current_plots();
    for (auto& column : plots[5].columns)
        column.pop_back();
    CHECK_THROWS_AS(truce::read_currents(plots, blocks), std::runtime_error);

    // No ac run where it belongs
    plots = current_plots();
    plots[truce::impedance_plot].imaginary.clear();
    CHECK_THROWS_AS(truce::read_currents(plots, blocks), std::runtime_error);
}

TEST_CASE("offset legs must each carry near their design current")
{
    truce::model::Blocks blocks;
    auto with_legs = [](double small, double large) {
        auto plots = current_plots();
        plots[truce::offset_plot] = offset_plot(small, large);
        return plots;
    };

    // Both legs at the edges of their band pass
    CHECK_NOTHROW(truce::read_currents(with_legs(7.6e-6, 24.9e-6), blocks));
    CHECK_THAT(blocks.offset_current[1], WithinRel(24.9e-6, 1e-6));

    // Swapped legs, a leg at half or twice its current, a leg that takes current away, none at all
    CHECK_THROWS_AS(truce::read_currents(with_legs(19e-6, 9e-6), blocks), std::runtime_error);
    CHECK_THROWS_AS(truce::read_currents(with_legs(5e-6, 19e-6), blocks), std::runtime_error);
    CHECK_THROWS_AS(truce::read_currents(with_legs(9e-6, 40e-6), blocks), std::runtime_error);
    CHECK_THROWS_AS(truce::read_currents(with_legs(-9e-6, 19e-6), blocks), std::runtime_error);
    CHECK_THROWS_AS(truce::read_currents(with_legs(0.0, 0.0), blocks), std::runtime_error);

    // The offset sweep missing its last step, or a code sweep in its place
    auto plots = current_plots();
    for (auto& column : plots[truce::offset_plot].columns)
        column.pop_back();
    CHECK_THROWS_AS(truce::read_currents(plots, blocks), std::runtime_error);
    plots = current_plots();
    plots[truce::offset_plot] = sweep_plot(-1);
    CHECK_THROWS_AS(truce::read_currents(plots, blocks), std::runtime_error);
}

TEST_CASE("the edge pattern holds each kind of edge with room for its record")
{
    const auto plan = truce::edge_plan();
    const auto& b = plan.bits;
    auto at = [&](int k) { return std::vector<int>{b[k - 2], b[k - 1], b[k]}; };
    CHECK(at(plan.rise) == std::vector<int>{0, 0, 1});
    CHECK(at(plan.fall) == std::vector<int>{1, 1, 0});
    CHECK(at(plan.rise_after_fall) == std::vector<int>{1, 0, 1});
    CHECK(at(plan.fall_after_rise) == std::vector<int>{0, 1, 0});

    // No other change within a record of a clean edge or of one after a change
    const long record = static_cast<long>(plan.samples * plan.step / truce::unit_interval + 0.5);
    for (int k : {plan.rise, plan.fall, plan.rise_after_fall, plan.fall_after_rise})
        for (long j = k + 1; j < k + record && j < static_cast<long>(b.size()); ++j)
            CHECK(b[static_cast<std::size_t>(j)] == b[static_cast<std::size_t>(j - 1)]);
    CHECK(plan.stop >= plan.first_edge + (plan.fall_after_rise + record) * truce::unit_interval);

    // A record starts from the level a UI before its change, or before the change it subtracts, and
    // every earlier change lies a whole record ahead of that level
    for (int k : {plan.rise, plan.fall, plan.rise_after_fall, plan.fall_after_rise}) {
        INFO("record of bit " << k);
        const int first = k == plan.rise_after_fall || k == plan.fall_after_rise ? k - 1 : k;
        for (int j = 1; j < first; ++j)
            if (b[static_cast<std::size_t>(j)] != b[static_cast<std::size_t>(j - 1)])
                CHECK(j + record <= first - 1);
    }
}

TEST_CASE("a unit's four edges come out of the mission taps")
{
    const auto plan = truce::edge_plan();
    const KnownEdges known;
    for (auto mode : {truce::Mode::long_route, truce::Mode::short_route}) {
        INFO((mode == truce::Mode::long_route ? "long" : "short") << " preset");
        EdgeCase edge_case;
        edge_case.mission = truce::preset_settings(mode).taps;
        auto blocks = with_currents();
        truce::read_edges(edge_plot(plan, blocks, known, edge_case), 1.8, plan, edge_case.mission, blocks);
        const auto& unit = blocks.edge;
        CHECK(unit.step == plan.step);
        REQUIRE(unit.rise.size() == plan.samples);

        // Each kind at its own time, 1 ps either way, and a step of twice the half swing within 0.5 %
        CHECK_THAT(truce::half_swing(unit.rise, unit.step), WithinAbs(known.rise, 1e-12));
        CHECK_THAT(truce::half_swing(unit.fall, unit.step), WithinAbs(known.fall, 1e-12));
        CHECK_THAT(truce::half_swing(unit.rise_after_fall, unit.step), WithinAbs(known.rise_after_fall, 1e-12));
        CHECK_THAT(truce::half_swing(unit.fall_after_rise, unit.step), WithinAbs(known.fall_after_rise, 1e-12));
        CHECK_THAT(unit.rise.back() - unit.rise.front(), WithinRel(2.0 * known.half, 5e-3));
        CHECK_THAT(unit.fall.front() - unit.fall.back(), WithinRel(2.0 * known.half, 5e-3));
        CHECK_THAT(unit.rise.front(), WithinAbs(-known.half, 5e-3 * known.half));
        CHECK_THAT(unit.fall_after_rise.back(), WithinAbs(-known.half, 5e-3 * known.half));
    }
}

TEST_CASE("a unit's edges come out of mission taps with a cell on post2")
{
    const auto plan = truce::edge_plan();
    const KnownEdges known;
    EdgeCase edge_case;
    edge_case.mission = truce::long_preset();
    edge_case.mission[5] = {truce::Tap::post2, true};
    auto blocks = with_currents();
    const auto plot = edge_plot(plan, blocks, known, edge_case);
    truce::read_edges(plot, 1.8, plan, edge_case.mission, blocks);
    CHECK_THAT(truce::half_swing(blocks.edge.rise, plan.step), WithinAbs(known.rise, 1e-12));
    CHECK_THAT(truce::half_swing(blocks.edge.fall, plan.step), WithinAbs(known.fall, 1e-12));
    CHECK_THAT(truce::half_swing(blocks.edge.rise_after_fall, plan.step), WithinAbs(known.rise_after_fall, 1e-12));
    CHECK_THAT(truce::half_swing(blocks.edge.fall_after_rise, plan.step), WithinAbs(known.fall_after_rise, 1e-12));
    CHECK_THAT(blocks.edge.rise.back() - blocks.edge.rise.front(), WithinRel(2.0 * known.half, 5e-3));

    // The same pads read as if the cell sat on post, a UI early, or carried the other sign, either fail
    // or give edges that stray from the known ones by more than 5 % of the step somewhere
    for (auto wrong : {truce::CellTap{truce::Tap::post, true}, truce::CellTap{truce::Tap::post2, false}}) {
        auto misread = edge_case.mission;
        misread[5] = wrong;
        auto other = with_currents();
        try {
            truce::read_edges(plot, 1.8, plan, misread, other);
        } catch (const std::runtime_error&) {
            continue;
        }
        double worst = 0.0;
        for (std::size_t j = 0; j < plan.samples; ++j)
            worst = std::max(worst, std::fabs(other.edge.rise[j] - blocks.edge.rise[j]));
        CHECK(worst > 0.05 * 2.0 * known.half);
    }
}

TEST_CASE("unequal edges come out in either order")
{
    const auto plan = truce::edge_plan();
    KnownEdges swapped;
    std::swap(swapped.rise, swapped.fall_after_rise);
    std::swap(swapped.fall, swapped.rise_after_fall);
    auto blocks = with_currents();
    const auto mission = truce::long_preset();
    truce::read_edges(edge_plot(plan, blocks, swapped), 1.8, plan, mission, blocks);
    CHECK_THAT(truce::half_swing(blocks.edge.rise, plan.step), WithinAbs(swapped.rise, 1e-12));
    CHECK_THAT(truce::half_swing(blocks.edge.fall, plan.step), WithinAbs(swapped.fall, 1e-12));
    CHECK_THAT(truce::half_swing(blocks.edge.rise_after_fall, plan.step), WithinAbs(swapped.rise_after_fall, 1e-12));
    CHECK_THAT(truce::half_swing(blocks.edge.fall_after_rise, plan.step), WithinAbs(swapped.fall_after_rise, 1e-12));
}

TEST_CASE("swapped, early or garbled edge transients fail")
{
    const auto plan = truce::edge_plan();
    const KnownEdges known;
    const auto mission = truce::long_preset();
    auto blocks = with_currents();

    // Pads swapped
    EdgeCase swapped;
    swapped.sign = -1.0;
    CHECK_THROWS_WITH(truce::read_edges(edge_plot(plan, blocks, known, swapped), 1.8, plan, mission, blocks),
                      ContainsSubstring("wrong sign"));

    // Stream moving ahead of its selecting edge, or a half period late, as the other mux phase gives
    for (double delay : {-100e-12, 520e-12}) {
        EdgeCase moved;
        moved.stream_delay = delay;
        INFO("stream delay " << delay * 1e12 << " ps");
        CHECK_THROWS_WITH(truce::read_edges(edge_plot(plan, blocks, known, moved), 1.8, plan, mission, blocks),
                          ContainsSubstring("main stream"));
    }

    // A slow corner's 400 ps from the ck pin to the stream is accepted
    EdgeCase slow;
    slow.stream_delay = 400e-12;
    CHECK_NOTHROW(truce::read_edges(edge_plot(plan, blocks, known, slow), 1.8, plan, mission, blocks));

    // A stream with a bit of its own, as a wrong data source gives
    EdgeCase extra;
    extra.stream_bits = plan.bits;
    extra.stream_bits[18] = 1;
    CHECK_THROWS_WITH(truce::read_edges(edge_plot(plan, blocks, known, extra), 1.8, plan, mission, blocks),
                      ContainsSubstring("moves"));

    // Pads that move within a UI of the selecting edge, before any predriver can have switched
    KnownEdges early = known;
    early.rise = 250e-12;
    CHECK_THROWS_WITH(truce::read_edges(edge_plot(plan, blocks, early), 1.8, plan, mission, blocks),
                      ContainsSubstring("ahead"));

    // Edges after a change of another step, as a record taken at the wrong bit gives
    auto plot = edge_plot(plan, blocks, known);
    truce::EdgePlan shifted = plan;
    shifted.rise_after_fall = plan.rise;
    CHECK_THROWS_AS(truce::read_edges(plot, 1.8, shifted, mission, blocks), std::invalid_argument);

    // A pad missing, or the run cut short
    auto missing = plot;
    missing.variables[4] = "v(other)";
    CHECK_THROWS_AS(truce::read_edges(missing, 1.8, plan, mission, blocks), std::runtime_error);
    auto cut = plot;
    for (auto& column : cut.columns)
        column.resize(column.size() / 2);
    CHECK_THROWS_WITH(truce::read_edges(cut, 1.8, plan, mission, blocks), ContainsSubstring("stopped early"));

    // Mission taps whose main does not outweigh the rest cannot be solved for a unit
    truce::Taps even{};
    for (int cell : {0, 1})
        even[cell] = {truce::Tap::main, false};
    for (int cell : {2, 3})
        even[cell] = {truce::Tap::post, true};
    CHECK_THROWS_WITH(truce::read_edges(plot, 1.8, plan, even, blocks), ContainsSubstring("main of the mission taps"));
}

TEST_CASE("the front-end deck solves the edge deck's front end alone")
{
    const auto plan = truce::edge_plan();
    std::ostringstream out;
    truce::write_front_end_deck(out, edge_deck(truce::Mode::short_route), plan);
    const std::string text = out.str();
    CHECK(text.rfind("* Truce characterisation, front end", 0) == 0);
    CHECK(count(text, " mux2_fr\n") == 4);
    CHECK(count(text, " predrv scale=") == 12);
    CHECK(contains(text, "xclkdiv ck ckb tie_high "));
    CHECK(contains(text, "rsense0 0 sense0 1k\n"));
    CHECK(contains(text, "rsense6 0 sense6 1k\n"));
    CHECK(contains(text, "\n.op\n"));
    CHECK_FALSE(contains(text, "drv_array"));
    CHECK_FALSE(contains(text, "drv_sources"));
    CHECK_FALSE(contains(text, ".tran"));
    CHECK_FALSE(contains(text, ".ic "));
}

TEST_CASE("front-end voltages start the edge deck")
{
    truce::RawPlot plot;
    plot.name = "Operating Point";
    plot.variables = {"v(vdd)", "v(ck_src)", "v(high)", "v(tie_high)", "v(spre)", "v(gp3)", "v(cen3)", "v(sense2)",
                      "v(xpre.q)", "v(xpredrv0.xsense_b_n.d)", "vsupply#branch", "i(vck)"};
    std::vector<double> values = {1.8, 0.0, 1.8, 1.79, 0.01, 1.8, 0.0, 0.0, 1.7, 0.9, -1e-3, 0.0};
    for (int cell = 0; cell < truce::cell_count; ++cell) {
        plot.variables.push_back("v(xpredrv" + std::to_string(cell) + ".active)");
        values.push_back(cell == 3 ? 0.02 : 1.78);
    }
    for (double value : values)
        plot.columns.push_back({value});

    auto voltages = truce::front_end_voltages(plot);
    auto has = [&](const std::string& node, double volts) {
        return std::any_of(voltages.begin(), voltages.end(), [&](const truce::NodeVoltage& voltage) {
            return voltage.node == node && voltage.volts == volts;
        });
    };
    CHECK(voltages.size() == 15);
    CHECK(has("tie_high", 1.79));
    CHECK(has("spre", 0.01));
    CHECK(has("xpre.q", 1.7));
    CHECK(has("xpredrv3.active", 0.02));
    CHECK(has("xpredrv11.active", 1.78));
    for (const char* left_out : {"vdd", "ck_src", "high", "gp3", "cen3", "sense2", "xpredrv0.xsense_b_n.d"})
        CHECK_FALSE(std::any_of(voltages.begin(), voltages.end(),
                                [&](const truce::NodeVoltage& voltage) { return voltage.node == left_out; }));

    // The edge deck starts from them with uic
    auto deck = edge_deck(truce::Mode::short_route);
    deck.front_end = voltages;
    std::ostringstream out;
    truce::write_edge_deck(out, deck, truce::edge_plan());
    CHECK(contains(out.str(), ".ic v(xpredrv3.active)=0.02\n"));
    CHECK(contains(out.str(), " uic\n"));

    // A predriver missing, a value that is not a number, or a transient in place of the operating point
    auto missing = plot;
    missing.variables.back() = "v(other)";
    CHECK_THROWS_AS(truce::front_end_voltages(missing), std::runtime_error);
    auto garbled = plot;
    garbled.columns[4][0] = std::nan("");
    CHECK_THROWS_AS(truce::front_end_voltages(garbled), std::runtime_error);
    auto transient = plot;
    transient.name = "Transient Analysis";
    CHECK_THROWS_AS(truce::front_end_voltages(transient), std::runtime_error);
    auto two = plot;
    two.columns[0].push_back(1.8);
    for (auto& column : two.columns)
        column.resize(2, 0.0);
    CHECK_THROWS_AS(truce::front_end_voltages(two), std::runtime_error);
}

TEST_CASE("the half-swing time of a known record")
{
    const double step = 1e-12;
    std::vector<double> ramp;
    for (int j = 0; j < 400; ++j)
        ramp.push_back(std::clamp((j - 100) / 200.0, 0.0, 1.0));
    CHECK_THAT(truce::half_swing(ramp, step), WithinAbs(200e-12, 0.01e-12));
    std::vector<double> falling = ramp;
    for (double& value : falling)
        value = -value;
    CHECK_THAT(truce::half_swing(falling, 2 * step), WithinAbs(400e-12, 0.01e-12));
    CHECK_THROWS_AS(truce::half_swing(std::vector<double>(10, 1.0), step), std::runtime_error);
    CHECK_THROWS_AS(truce::half_swing(ramp, 0.0), std::invalid_argument);
}

TEST_CASE("predriver scales come from the lane level")
{
    auto scales = truce::predriver_scales((fs::path(TRUCE_SOURCE_DIR) / "circuits" / "lane.spice").string());
    std::array<std::string, truce::cell_count> expected = {"1", "1", "1", "1", "1", "1", "1",
                                                           "0.5", "0.25", "0.125", "0.0625", "0.03125"};
    CHECK(scales == expected);
    CHECK_THROWS_AS(truce::predriver_scales((cases / "ports.spice").string()), std::runtime_error);
    CHECK_THROWS_AS(truce::predriver_scales((cases / "absent.spice").string()), std::runtime_error);

    // A deck without scales is refused
    truce::CharacterisationDeck deck;
    std::ostringstream out;
    CHECK_THROWS_AS(truce::write_edge_deck(out, deck, truce::edge_plan()), std::invalid_argument);
}

TEST_CASE("edge deck drives the lane's output stage from four muxes on the mission taps")
{
    auto deck = edge_deck(truce::Mode::long_route);
    const auto plan = truce::edge_plan();
    std::ostringstream out;
    truce::write_edge_deck(out, deck, plan);
    std::string text = out.str();

    CHECK(text.rfind("* Truce characterisation", 0) == 0);
    CHECK(count(text, " mux2_fr\n") == 4);
    CHECK(count(text, " predrv scale=") == 12);
    CHECK(count(text, " drv_array\n") == 1);
    CHECK(count(text, " drv_sources\n") == 1);
    CHECK(contains(text, "\n.subckt edge_stage vdd vss iref bias_en trim0_0 "));
    CHECK(count(text, "\nxstage vdd 0 iref bias_en trim0_0 ") == 1);
    CHECK(contains(text, "rck ck_src ck 50\n"));
    CHECK(contains(text, "xclkdiv ck ckb tie_high ck_b ckb_b "));
    CHECK(contains(text, "xpre pre_hi pre_lo ck_b ckb_b 0 spre spreb vdd 0 mux2_fr\n"));
    CHECK(contains(text, "xpost2 post2_hi post2_lo ck_b ckb_b 0 spost2 spost2b vdd 0 mux2_fr\n"));

    // Cells keep their preset taps and drive the stage's gates
    CHECK(contains(text, "xpredrv0 spre spreb smain smainb spost spostb spost2 spost2b tie_low tie_high tie_low "
                         "tie_low tie_low sense0 gp0 gn0 cen0 vdd 0 predrv scale=1\n"));
    CHECK(contains(text, "xpredrv5 spre spreb smain smainb spost spostb spost2 spost2b tie_low tie_low tie_high "
                         "tie_low tie_high sense5 gp5 gn5 cen5 vdd 0 predrv scale=1\n"));
    CHECK(contains(text, "xpredrv8 spre spreb smain smainb spost spostb spost2 spost2b tie_high tie_low tie_low "
                         "tie_low tie_high 0 gp8 gn8 cen8 vdd 0 predrv scale=0.25\n"));

    // A cell on post2 selects the fourth stream
    auto fourth = edge_deck(truce::Mode::long_route);
    fourth.mission.taps[11] = {truce::Tap::post2, true};
    std::ostringstream fourth_out;
    truce::write_edge_deck(fourth_out, fourth, plan);
    CHECK(contains(fourth_out.str(), "xpredrv11 spre spreb smain smainb spost spostb spost2 spost2b tie_low tie_low "
                                     "tie_low tie_high tie_high 0 gp11 gn11 cen11 vdd 0 predrv scale=0.03125\n"));

    // Static controls at the mission settings: legs at the reset code, trim off
    CHECK(contains(text, "rtrim3_4 vdd trim3_4 1k\n"));
    CHECK(contains(text, "rtrim3_5 0 trim3_5 1k\n"));
    CHECK(contains(text, "rbias_en vdd bias_en 1k\n"));
    CHECK(contains(text, "rtrim_en 0 trim_en 1k\n"));
    CHECK(contains(text, "rsense2 0 sense2 1k\n"));
    CHECK(contains(text, "rload padp padn 100\n"));

    // Main's hi input takes bit 3 in the middle of the UI before it; pre takes it a UI earlier
    const double ui = truce::unit_interval;
    auto at = [](double t) {
        char text[32];
        std::snprintf(text, sizeof text, "%.4fp", t * 1e12);
        return std::string(text);
    };
    CHECK(contains(text, "vmain_hi main_hi_src 0 pwl(0 0 " + at(plan.first_edge + 2.5 * ui - 25e-12) + " 0 " +
                             at(plan.first_edge + 2.5 * ui + 25e-12) + " 1.71 "));
    CHECK(contains(text, "vpre_lo pre_lo_src 0 pwl(0 0 " + at(plan.first_edge + 1.5 * ui - 25e-12) + " 0 " +
                             at(plan.first_edge + 1.5 * ui + 25e-12) + " 1.71 "));

    // Post2 takes it two UIs after main, on the same input
    CHECK(contains(text, "vpost2_hi post2_hi_src 0 pwl(0 0 " + at(plan.first_edge + 4.5 * ui - 25e-12) + " 0 " +
                             at(plan.first_edge + 4.5 * ui + 25e-12) + " 1.71 "));
    CHECK(contains(text, "vpost2_lo post2_lo_src 0 pwl(0 0 " + at(plan.first_edge + 5.5 * ui - 25e-12) + " 0 " +
                             at(plan.first_edge + 5.5 * ui + 25e-12) + " 1.71 "));
    CHECK(contains(text, ".tran 1p " + at(plan.stop) + " 0 10p\n"));

    // Without power-up voltages the deck seeks its own operating point
    CHECK(!contains(text, ".ic "));
    CHECK(!contains(text, " uic\n"));

    // With them it starts from the output stage's, the gates' and the pads' voltages
    auto started = edge_deck(truce::Mode::long_route);
    started.start = {{"xlane.vbn", 0.74}, {"xlane.gp3", 1.71}, {"padp", 1.3}, {"xroute.n1", 1.2}, {"farp", 1.2},
                     {"vdd", 1.708}};
    std::ostringstream started_out;
    truce::write_edge_deck(started_out, started, plan);
    const std::string started_text = started_out.str();
    CHECK(contains(started_text, ".ic v(xstage.vbn)=0.74\n"));
    CHECK(contains(started_text, ".ic v(gp3)=1.71\n"));
    CHECK(contains(started_text, ".ic v(padp)=1.3\n"));
    CHECK(contains(started_text, ".ic v(vdd)=1.708\n"));
    CHECK(count(started_text, ".ic ") == 4);
    CHECK(contains(started_text, ".tran 1p " + at(plan.stop) + " 0 10p uic\n"));

    // Short-route mode gates the pre and post2 muxes and keeps the short preset
    std::ostringstream short_out;
    truce::write_edge_deck(short_out, edge_deck(truce::Mode::short_route), plan);
    const std::string short_text = short_out.str();
    CHECK(contains(short_text, "xpre pre_hi pre_lo ck_b ckb_b tie_high spre spreb vdd 0 mux2_fr\n"));
    CHECK(contains(short_text, "xmain main_hi main_lo ck_b ckb_b 0 smain smainb vdd 0 mux2_fr\n"));
    CHECK(contains(short_text, "xpost post_hi post_lo ck_b ckb_b 0 spost spostb vdd 0 mux2_fr\n"));
    CHECK(contains(short_text, "xpost2 post2_hi post2_lo ck_b ckb_b tie_high spost2 spost2b vdd 0 mux2_fr\n"));
    CHECK(contains(short_text, "xpredrv7 spre spreb smain smainb spost spostb spost2 spost2b tie_low tie_low "
                               "tie_high tie_low tie_high 0 "));
    CHECK(contains(short_text, "xpredrv9 spre spreb smain smainb spost spostb spost2 spost2b tie_low tie_low "
                               "tie_low tie_low tie_low 0 "));

    // A lane level without every cell's gates is refused
    auto small = edge_deck(truce::Mode::long_route);
    small.lane_file = (cases / "power_up_lane.spice").string();
    std::ostringstream refused;
    CHECK_THROWS_AS(truce::write_edge_deck(refused, small, plan), std::runtime_error);
}
