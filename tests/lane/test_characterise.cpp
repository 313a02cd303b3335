// Characterisation decks and their measurements
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <sstream>
#include <stdexcept>
#include <string>

#include "characterise.hpp"
#include "lane_deck.hpp"

namespace fs = std::filesystem;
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

// Edge transient: ck falls at the plan's edges, the stream follows 60 ps later and the pad
// of each copy moves by its weight times 100 mV, 100 ps after that
truce::RawPlot edge_plot(const truce::EdgePlan& plan, double stream_delay, double sign)
{
    truce::RawPlot plot;
    plot.name = "Transient Analysis";
    plot.variables = {"time", "v(ck)", "v(smain)"};
    for (std::size_t copy = 0; copy < truce::edge_cells.size(); ++copy)
        for (const char* net : {"v(padp_", "v(padn_"})
            plot.variables.push_back(net + std::to_string(copy) + ")");
    plot.columns.assign(plot.variables.size(), {});

    auto ramp = [](double t, double at, double width) { return std::clamp((t - at) / width + 0.5, 0.0, 1.0); };
    for (double t = 0.0; t <= plan.stop; t += 1e-12) {
        double phase = std::fmod(t, truce::ck_period);
        double ck = phase < truce::ck_period / 2.0 ? 1.8 : 0.0;
        double data = ramp(t, plan.rise_edge + stream_delay, 40e-12) - ramp(t, plan.fall_edge + stream_delay, 40e-12);
        double pad = ramp(t, plan.rise_edge + stream_delay + 100e-12, 60e-12) -
                     ramp(t, plan.fall_edge + stream_delay + 100e-12, 60e-12);
        plot.columns[0].push_back(t);
        plot.columns[1].push_back(ck);
        plot.columns[2].push_back(1.8 * data);
        for (std::size_t copy = 0; copy < truce::edge_cells.size(); ++copy) {
            double weight = 1.0 / (1 << copy);
            double half = sign * weight * 0.05 * (2.0 * pad - 1.0);
            plot.columns[3 + 2 * copy].push_back(1.5 + half);
            plot.columns[4 + 2 * copy].push_back(1.5 - half);
        }
    }
    return plot;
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

TEST_CASE("edge responses start at the selecting ck edge")
{
    auto plan = truce::edge_plan();
    CHECK_THAT(plan.fall_edge - plan.rise_edge, WithinAbs(3 * truce::ck_period, 1e-15));
    CHECK(plan.samples * plan.step < plan.fall_edge - plan.rise_edge);

    truce::model::Blocks blocks;
    truce::read_edges(edge_plot(plan, 60e-12, 1.0), 1.8, plan, blocks);
    for (std::size_t copy = 0; copy < truce::edge_cells.size(); ++copy) {
        INFO("scale " << copy);
        const auto& edge = blocks.edge[copy];
        double level = 0.1 / (1 << copy);
        CHECK(edge.step == plan.step);
        REQUIRE(edge.rise.size() == plan.samples);
        CHECK_THAT(edge.rise.front(), WithinAbs(-level, 1e-9));
        CHECK_THAT(edge.rise.back(), WithinAbs(level, 1e-9));
        CHECK_THAT(edge.fall.front(), WithinAbs(level, 1e-9));
        CHECK_THAT(edge.fall.back(), WithinAbs(-level, 1e-9));

        // Halfway 175 ps after the ck edge, which falls 15 ps ahead of the nominal edge
        std::size_t half = static_cast<std::size_t>(std::lround(175e-12 / plan.step));
        CHECK_THAT(edge.rise[half], WithinAbs(0.0, 0.1 * level));
        CHECK(edge.rise[half - 6] < -0.25 * level);
        CHECK(edge.rise[half + 6] > 0.25 * level);
    }
}

TEST_CASE("swapped or early edges fail")
{
    auto plan = truce::edge_plan();
    truce::model::Blocks blocks;

    // Pads swapped
    CHECK_THROWS_AS(truce::read_edges(edge_plot(plan, 60e-12, -1.0), 1.8, plan, blocks), std::runtime_error);

    // Stream moving ahead of the selecting edge, as data changed while selected would, or a
    // half period late, as the other phase of the mux would select it
    CHECK_THROWS_AS(truce::read_edges(edge_plot(plan, -100e-12, 1.0), 1.8, plan, blocks), std::runtime_error);
    CHECK_THROWS_AS(truce::read_edges(edge_plot(plan, -250e-12, 1.0), 1.8, plan, blocks), std::runtime_error);
    CHECK_THROWS_AS(truce::read_edges(edge_plot(plan, 520e-12, 1.0), 1.8, plan, blocks), std::runtime_error);

    // A slow corner's 400 ps from the ck pin to the stream is accepted
    CHECK_NOTHROW(truce::read_edges(edge_plot(plan, 400e-12, 1.0), 1.8, plan, blocks));

    // A pad missing
    auto plot = edge_plot(plan, 60e-12, 1.0);
    plot.variables[6] = "v(other)";
    CHECK_THROWS_AS(truce::read_edges(plot, 1.8, plan, blocks), std::runtime_error);

    // Cut short
    plot = edge_plot(plan, 60e-12, 1.0);
    for (auto& column : plot.columns)
        column.resize(column.size() / 2);
    CHECK_THROWS_AS(truce::read_edges(plot, 1.8, plan, blocks), std::runtime_error);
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

TEST_CASE("edge deck places one output stage for each scale")
{
    truce::CharacterisationDeck deck;
    deck.scales = {"1", "1", "1", "1", "1", "1", "1", "0.5", "0.25", "0.125", "0.0625", "0.03125"};
    deck.header = "/run/header.spice";
    deck.netlist = "/run/cells.spice";
    deck.wire_loads = "/project/circuits/wire_loads.spice";
    std::ostringstream out;
    truce::write_edge_deck(out, deck, truce::edge_plan());
    std::string text = out.str();

    CHECK(count(text, " mux2_fr\n") == 1);
    CHECK(count(text, " predrv scale=") == 12);
    CHECK(count(text, " drv_array\n") == 6);
    CHECK(contains(text, "rck ck_src ck 50\n"));
    CHECK(contains(text, "xclkdiv ck ckb tie_high ck_b ckb_b "));

    // Cells under test are on main with sign 0 and drive their own stage; the rest keep the preset
    CHECK(contains(text, "xpredrv8 spre spreb smain smainb spost spostb tie_low tie_high tie_low tie_low 0 "
                         "gp8_2 gn8_2 cen8_2 vdd 0 predrv scale=0.25\n"));
    CHECK(contains(text, "xpredrv0 spre spreb smain smainb spost spostb tie_low tie_high tie_low tie_low "
                         "tie_low gp0_0 gn0_0 cen0_0 vdd 0 predrv scale=1\n"));
    CHECK(contains(text, "xpredrv11 spre spreb smain smainb spost spostb tie_low tie_high tie_low tie_low "
                         "0 gp11_5 gn11_5 cen11_5 vdd 0 predrv scale=0.03125\n"));
    CHECK(contains(text, "xpredrv5 spre spreb smain smainb spost spostb tie_low tie_low tie_high tie_high "
                         "tie_low pgp5 pgn5 pcen5 vdd 0 predrv scale=1\n"));
    CHECK(contains(text, "xpredrv3 spre spreb smain smainb spost spostb tie_low tie_high tie_low tie_low "
                         "tie_low pgp3 pgn3 pcen3 vdd 0 predrv scale=1\n"));
    CHECK(count(text, " drv_sources\n") == 1);
    CHECK(contains(text, "xarray_0 src0 src1 src2 src3 src4 src5 src6 0 0 0 0 0 srcref\n+ gp0_0 tie_low "));
    CHECK(contains(text, "xarray_3 0 0 0 0 0 0 0 0 0 src9 0 0 0\n+ tie_low tie_low tie_low tie_low tie_low tie_low "
                         "tie_low tie_low tie_low gp9_3 tie_low tie_low\n"));
    CHECK(contains(text, "cpadp_5 padp_5 0 2e-13\n"));
    CHECK(contains(text, "rload_5 padp_5 padn_5 100\n"));
}
