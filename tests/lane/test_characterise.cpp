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

truce::RawPlot op_plot(std::size_t index, const truce::CurrentCase& c)
{
    truce::RawPlot plot;
    plot.name = "Operating Point";
    auto add = [&](const std::string& name, double value) {
        plot.variables.push_back(name);
        plot.columns.push_back({value});
    };
    add("index", static_cast<double>(index));
    add("v(vdd)", 1.8);
    double sense = c.sense ? sensed(c.unit, c.code) : 0.0;
    add("v(sns)", 1.8 - 300.0 * sense);
    add("v(ref)", c.sense ? 1.8 - 310.0 * 2e-3 : 1.8);
    for (int cell = 0; cell < truce::cell_count; ++cell) {
        double current = 0.0;
        if (!c.sense && cell < truce::unit_count)
            current = mission(cell, c.code);
        else if (!c.sense)
            current = 2e-3 / (1 << (cell - truce::unit_count + 1));
        else if (cell == c.unit)
            current = sense;
        add("vmeter_src" + std::to_string(cell) + "#branch", current);
    }
    add("vmeter_srcref#branch", c.sense ? 2e-3 : 0.0);
    return plot;
}

std::vector<truce::RawPlot> current_plots()
{
    auto all = truce::current_cases();
    std::vector<truce::RawPlot> plots;
    for (std::size_t i = 0; i < truce::impedance_plot; ++i)
        plots.push_back(op_plot(i, all[i]));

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

    for (std::size_t i = truce::impedance_plot; i < all.size(); ++i)
        plots.push_back(op_plot(i + 1, all[i]));
    return plots;
}

// Edge transient: ck falls at the plan's edges, the stream follows 60 ps later and the pad
// of each copy moves by its weight times 100 mV, 100 ps after that
truce::RawPlot edge_plot(const truce::EdgePlan& plan, double stream_delay, double sign)
{
    truce::RawPlot plot;
    plot.name = "Transient Analysis";
    plot.variables = {"time", "v(ck)", "v(smain_g0)", "v(smain_g1)", "v(smain_g2)"};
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
        for (int group = 0; group < 3; ++group)
            plot.columns[2 + group].push_back(1.8 * data);
        for (std::size_t copy = 0; copy < truce::edge_cells.size(); ++copy) {
            double weight = 1.0 / (1 << copy);
            double half = sign * weight * 0.05 * (2.0 * pad - 1.0);
            plot.columns[5 + 2 * copy].push_back(1.5 + half);
            plot.columns[6 + 2 * copy].push_back(1.5 - half);
        }
    }
    return plot;
}

}  // namespace

TEST_CASE("current deck steps every unit through every code")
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
            CHECK(contains(text, "rtrim" + std::to_string(unit) + "_" + std::to_string(leg) + " trim"));

    // Long preset held at 1: main cells on gn, sign-1 cells on gp
    CHECK(contains(text, "vgn0 gn0_src 0 1.71\n"));
    CHECK(contains(text, "vgp0 gp0_src 0 0\n"));
    CHECK(contains(text, "vgp5 gp5_src 0 1.71\n"));
    CHECK(contains(text, "vgn7 gn7_src 0 0\n"));
    CHECK(contains(text, "vtrim3_4 trim3_4_src 0 1.71\n"));
    CHECK(contains(text, "vtrim3_5 trim3_5_src 0 0\n"));

    // 88 operating points and one ac run to 20 GHz
    CHECK(count(text, "\nop\n") == truce::current_cases().size());
    CHECK(count(text, "\nac dec 20 10meg 20g\n") == 1);
    CHECK(contains(text, "let index = 87\n"));
    CHECK(contains(text, "alter vsense6 = 1.71\n"));
    CHECK(contains(text, "alter vtrim_en = 1.71\n"));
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

    // Two trim cases swapped
    plots = current_plots();
    std::swap(plots[20], plots[21]);
    CHECK_THROWS_AS(truce::read_currents(plots, blocks), std::runtime_error);

    // A meter missing
    plots = current_plots();
    plots[3].variables[6] = "vmeter_other#branch";
    CHECK_THROWS_AS(truce::read_currents(plots, blocks), std::runtime_error);

    // A current that falls with the code, as swapped legs would give
    plots = current_plots();
    plots[30].columns[5] = {1.7e-3};
    CHECK_THROWS_AS(truce::read_currents(plots, blocks), std::runtime_error);

    // No ac run where it belongs
    plots = current_plots();
    plots[truce::impedance_plot].imaginary.clear();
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

    // Stream moving ahead of the selecting edge, as data changed while selected would
    CHECK_THROWS_AS(truce::read_edges(edge_plot(plan, -100e-12, 1.0), 1.8, plan, blocks), std::runtime_error);

    // A pad missing
    auto plot = edge_plot(plan, 60e-12, 1.0);
    plot.variables[8] = "v(other)";
    CHECK_THROWS_AS(truce::read_edges(plot, 1.8, plan, blocks), std::runtime_error);

    // Cut short
    plot = edge_plot(plan, 60e-12, 1.0);
    for (auto& column : plot.columns)
        column.resize(column.size() / 2);
    CHECK_THROWS_AS(truce::read_edges(plot, 1.8, plan, blocks), std::runtime_error);
}

TEST_CASE("edge deck places one output stage for each scale")
{
    truce::CharacterisationDeck deck;
    deck.header = "/run/header.spice";
    deck.netlist = "/run/cells.spice";
    deck.wire_loads = "/project/circuits/wire_loads.spice";
    std::ostringstream out;
    truce::write_edge_deck(out, deck, truce::edge_plan());
    std::string text = out.str();

    CHECK(count(text, " mux2_fr\n") == 3);
    CHECK(count(text, " predrv scale=") == 36);
    CHECK(count(text, " drv_array\n") == 6);
    CHECK(contains(text, "rck ck_src ck 50\n"));
    CHECK(contains(text, "xclkdiv ck ckb tie_high ck_b ckb_b "));
    REQUIRE(truce::edge_groups() == std::vector<int>{0, 1, 2, 0, 0, 0});

    // The cell under test is on main with sign 0 and drives its array; elsewhere cell 8 keeps its preset
    CHECK(contains(text, "xpredrv8_g2 spre spreb smain_g2 smainb_g2 spost spostb tie_low tie_high tie_low tie_low 0 "
                         "gp8_2 gn8_2 cen8_2 vdd 0 predrv scale=0.25\n"));
    CHECK(contains(text, "xpredrv8_g0 spre spreb smain_g0 smainb_g0 spost spostb tie_high tie_low tie_low tie_high 0 "
                         "pgp8_g0 pgn8_g0 pcen8_g0 vdd 0 predrv scale=0.25\n"));
    CHECK(contains(text, "xpredrv0_g0 spre spreb smain_g0 smainb_g0 spost spostb tie_low tie_high tie_low tie_low "
                         "tie_low gp0_0 gn0_0 cen0_0 vdd 0 predrv scale=1\n"));
    CHECK(contains(text, "xpredrv11_g0 spre spreb smain_g0 smainb_g0 spost spostb tie_low tie_high tie_low tie_low "
                         "0 gp11_5 gn11_5 cen11_5 vdd 0 predrv scale=0.03125\n"));
    CHECK(contains(text, "xpredrv5_g0 spre spreb smain_g0 smainb_g0 spost spostb tie_low tie_low tie_high tie_high "
                         "tie_low pgp5_g0 pgn5_g0 pcen5_g0 vdd 0 predrv scale=1\n"));
    CHECK(contains(text, "xarray_3 src0_3 src1_3 src2_3 src3_3 src4_3 src5_3 src6_3 src7_3 src8_3 src9_3 src10_3 "
                         "src11_3 srcref_3\n+ tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low "
                         "gp9_3 tie_low tie_low\n"));
    CHECK(contains(text, "cpadp_5 padp_5 0 2e-13\n"));
    CHECK(contains(text, "rload_5 padp_5 padn_5 100\n"));
}
