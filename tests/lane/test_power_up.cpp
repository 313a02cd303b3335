// Bias power-up deck and lane start
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>

#include "lane_deck.hpp"
#include "power_up.hpp"
#include "prbs.hpp"

namespace fs = std::filesystem;
using Catch::Matchers::WithinAbs;

namespace {

const fs::path cases = fs::path(TRUCE_SOURCE_DIR) / "tests" / "cases" / "lane";

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// First-order approach to `final` from `begin`, starting at t0, sampled every 10 ps up to 400 ns
truce::Waveform approach(double begin, double final, double t0, double tau)
{
    truce::Waveform wave;
    for (int i = 0; i <= 40000; ++i) {
        double t = i * 10e-12;
        wave.time.push_back(t);
        wave.value.push_back(t < t0 ? begin : final + (begin - final) * std::exp(-(t - t0) / tau));
    }
    return wave;
}

truce::PowerUpDeck small_deck()
{
    truce::PowerUpDeck deck;
    deck.header = "/run/header.spice";
    deck.netlist = "/run/cells.spice";
    deck.wire_loads = "/project/circuits/wire_loads.spice";
    deck.lane_file = (cases / "power_up_lane.spice").string();
    deck.route_network = ".subckt route inp inn outp outn ref\n.ends route\n";
    deck.settings = truce::preset_settings(truce::Mode::short_route);
    return deck;
}

}  // namespace

TEST_CASE("settling time of a first-order rise")
{
    // 0.5 % of the final value is reached ln(200) time constants after the step
    auto wave = approach(0.0, 0.76, 5e-9, 20e-9);
    CHECK_THAT(truce::settle_time(wave, 5e-9, 0.005), WithinAbs(20e-9 * std::log(200.0), 0.05e-9));
    CHECK_THAT(truce::settle_time(wave, 5e-9, 0.01), WithinAbs(20e-9 * std::log(100.0), 0.05e-9));
    CHECK_THAT(truce::settle_time(wave, 0.0, 0.005), WithinAbs(5e-9 + 20e-9 * std::log(200.0), 0.05e-9));
}

TEST_CASE("settling time from above and after a late kick")
{
    // Approach from 50 % above: ln(100) time constants
    auto falling = approach(1.5 * 1.14, 1.14, 0.0, 10e-9);
    CHECK_THAT(truce::settle_time(falling, 0.0, 0.005), WithinAbs(10e-9 * std::log(100.0), 0.05e-9));

    // A kick after the first entry into the band counts, not the entry
    auto kicked = approach(0.0, 1.0, 0.0, 10e-9);
    for (std::size_t i = 0; i < kicked.time.size(); ++i)
        if (kicked.time[i] >= 200e-9)
            kicked.value[i] -= 0.02 * std::exp(-(kicked.time[i] - 200e-9) / 5e-9);
    CHECK_THAT(truce::settle_time(kicked, 0.0, 0.005), WithinAbs(200e-9 + 5e-9 * std::log(4.0), 0.05e-9));

    // A wave inside its band throughout settles at once
    CHECK(truce::settle_time(approach(1.0, 1.0, 0.0, 1e-9), 0.0, 0.005) == 0.0);
}

TEST_CASE("settling time rejects bad input")
{
    auto wave = approach(0.0, 0.76, 5e-9, 20e-9);
    CHECK_THROWS(truce::settle_time(truce::Waveform{}, 0.0, 0.005));
    CHECK_THROWS(truce::settle_time(wave, 0.0, 0.0));
    CHECK_THROWS(truce::settle_time(wave, 0.0, -0.005));
    CHECK_THROWS(truce::settle_time(wave, -1e-9, 0.005));
    CHECK_THROWS(truce::settle_time(wave, 1e-6, 0.005));
    auto to_zero = approach(1.0, 0.0, 0.0, 1e-9);
    to_zero.value.back() = 0.0;
    CHECK_THROWS(truce::settle_time(to_zero, 0.0, 0.005));
    auto broken = wave;
    broken.value[100] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(truce::settle_time(broken, 0.0, 0.005));
    broken = wave;
    broken.value.pop_back();
    CHECK_THROWS(truce::settle_time(broken, 0.0, 0.005));
}

TEST_CASE("start voltages keep the nodes the lane deck shares")
{
    truce::RawPlot plot;
    plot.variables = {"time", "xlane.vbn", "v(xlane.vbc)", "padp", "vdd_src", "vsupply#branch", "xroute.p2",
                      "xlane.xbias.pg", "farn", "iref_src"};
    plot.columns = {{0.0, 1e-9}, {0.0, 0.76}, {0.0, 1.135}, {0.0, 1.38}, {0.0, 1.8},
                    {0.0, -0.017}, {0.0, 1.2}, {0.0, 0.45}, {0.0, 1.3}, {0.0, 0.7}};
    auto voltages = truce::start_voltages(plot, {"vdd", "vss", "padp", "padn", "iref"});
    REQUIRE(voltages.size() == 6);
    CHECK(voltages[0].node == "xlane.vbn");
    CHECK(voltages[0].volts == 0.76);
    CHECK(voltages[1].node == "xlane.vbc");
    CHECK(voltages[1].volts == 1.135);
    CHECK(voltages[2].node == "padp");
    CHECK(voltages[3].node == "xroute.p2");
    CHECK(voltages[4].node == "xlane.xbias.pg");
    CHECK(voltages[5].node == "farn");

    // Without vbn the lane cannot start from the deck
    plot.variables[1] = "xlane.vbx";
    CHECK_THROWS(truce::start_voltages(plot, {"vdd"}));
    plot.variables[1] = "xlane.vbn";
    plot.columns[1].back() = std::numeric_limits<double>::infinity();
    CHECK_THROWS(truce::start_voltages(plot, {"vdd"}));
    CHECK_THROWS(truce::start_voltages(truce::RawPlot{}, {"vdd"}));
}

TEST_CASE("initial conditions text")
{
    std::vector<truce::NodeVoltage> voltages = {
        {"xlane.vbn", 0.759851}, {"xlane.vbc", 1.13518}, {"xlane.xbias.pg", 0.446828}, {"padp", 1.4}, {"farn", -2e-5}};
    std::ostringstream out;
    truce::write_initial_conditions(out, voltages);
    CHECK(out.str() == ".ic v(xlane.vbn)=0.759851 v(xlane.vbc)=1.13518 v(xlane.xbias.pg)=0.446828 v(padp)=1.4\n"
                       ".ic v(farn)=-2e-05\n");

    std::ostringstream rejected;
    CHECK_THROWS(truce::write_initial_conditions(rejected, {}));
    CHECK_THROWS(truce::write_initial_conditions(rejected, {{"v(xlane.vbn)", 0.7}}));
    CHECK_THROWS(truce::write_initial_conditions(rejected, {{"", 0.7}}));
    CHECK_THROWS(truce::write_initial_conditions(rejected, {{"xlane.vbn", std::nan("")}}));
}

TEST_CASE("power-up deck holds the output stage and ramps from zero")
{
    auto deck = small_deck();
    std::ostringstream out;
    truce::write_power_up_deck(out, deck);
    std::string text = out.str();

    CHECK(text.rfind("* Truce bias power-up, short-route mode\n", 0) == 0);
    CHECK(contains(text, ".include /run/header.spice\n.include /run/cells.spice\n"));
    CHECK(contains(text, ".subckt lane_output vdd vss iref bias_en trim0_0 sense0 trim_en cmp_ck ref_offset0 "
                         "ref_offset1 cmp_done cmp_out padp padn\n"));
    CHECK(contains(text, "xsources vbn src0 src3 srcref ref_offset0 ref_offset1  trim0_0 vdd vss drv_sources\n"));
    CHECK(contains(text, "xwl_comp cmp_out cmp_done vss wl_trim_comp m=1\n"));
    CHECK(contains(text, "xlane vdd 0 iref bias_en trim0_0 sense0 trim_en cmp_ck ref_offset0 ref_offset1 cmp_done "
                         "cmp_out padp padn lane_output\n"));
    CHECK_FALSE(contains(text, "xclkdiv"));
    CHECK_FALSE(contains(text, "predrv"));

    // Cell 0 carries main in short-route mode, cell 7 post of negative sign, cell 3 is off
    CHECK(contains(text, "rgp0 vdd gp0 1k\n"));
    CHECK(contains(text, "rgn0 vss gn0 1k\n"));
    CHECK(contains(text, "rcen0 vdd cen0 1k\n"));
    CHECK(contains(text, "rgp3 vss gp3 1k\n"));
    CHECK(contains(text, "rcen3 vss cen3 1k\n"));
    CHECK(contains(text, "rgn3 vss gn3 1k\n"));
    CHECK(contains(text, "rgp7 vss gp7 1k\n"));
    CHECK(contains(text, "rgn7 vdd gn7 1k\n"));
    CHECK(contains(text, "rcen7 vdd cen7 1k\n"));
    CHECK(contains(text, "rgn3 vss gn3 1k\n"));
    CHECK(contains(text, "rgp7 vss gp7 1k\n"));
    CHECK(contains(text, "rgn7 vdd gn7 1k\n"));
    CHECK(contains(text, "rcen7 vdd cen7 1k\n"));
    CHECK(contains(text, "rbias_en vdd bias_en 1k\n"));
    CHECK(contains(text, "rtrim0_0 vdd trim0_0 1k\n"));
    CHECK(contains(text, "rsense0 0 sense0 1k\n"));
    CHECK(contains(text, "rref_offset0 0 ref_offset0 1k\n"));
    CHECK(contains(text, "rref_offset1 0 ref_offset1 1k\n"));

    // Supply and reference leave zero at 1 ns through real source impedances
    CHECK(contains(text, "vsupply vdd_src 0 pwl(0 0 1000.0000p 0 11000.0000p {vdd})\n"));
    CHECK(contains(text, "rsupply vdd_src vdd 0.1\n"));
    CHECK(contains(text, "iiref 0 iref_src pwl(0 0 1000.0000p 0 11000.0000p 0.0001)\n"));
    CHECK(contains(text, "riref iref_src 0 1e+06\n"));
    CHECK(contains(text, "xroute padp padn farp farn 0 route\n"));
    CHECK(contains(text, ".tran 10p 400000.0000p 0 500.0000p uic\n"));
}

TEST_CASE("a cell on post2 is on in the power-up deck")
{
    auto deck = small_deck();
    deck.settings.taps[3] = {truce::Tap::post2, true};
    std::ostringstream out;
    truce::write_power_up_deck(out, deck);
    std::string text = out.str();
    CHECK(contains(text, "rcen3 vdd cen3 1k\n"));
    CHECK(contains(text, "rgp3 vss gp3 1k\n"));
    CHECK(contains(text, "rgn3 vdd gn3 1k\n"));

    // The same cell on post2 with a positive sign steers to the other pad
    deck.settings.taps[3] = {truce::Tap::post2, false};
    std::ostringstream positive;
    truce::write_power_up_deck(positive, deck);
    CHECK(contains(positive.str(), "rgp3 vdd gp3 1k\n"));
    CHECK(contains(positive.str(), "rgn3 vss gn3 1k\n"));
}

TEST_CASE("power-up deck rejects a wrong lane or ramp")
{
    std::ostringstream out;
    auto deck = small_deck();
    deck.lane_file = (cases / "ports.spice").string();
    CHECK_THROWS(truce::write_power_up_deck(out, deck));
    deck = small_deck();
    deck.lane_file = (cases / "absent.spice").string();
    CHECK_THROWS(truce::write_power_up_deck(out, deck));
    deck = small_deck();
    deck.ramp.vdd_rise = 0.0;
    CHECK_THROWS(truce::write_power_up_deck(out, deck));
    deck = small_deck();
    deck.ramp.supply_ohms = 0.0;
    CHECK_THROWS(truce::write_power_up_deck(out, deck));
    deck = small_deck();
    deck.stop = 5e-9;
    CHECK_THROWS(truce::write_power_up_deck(out, deck));
    CHECK_THROWS(truce::subckt_instances((cases / "power_up_lane.spice").string(), "lane", {"xbias", "xspare"}));
}

TEST_CASE("lane deck starts from its start voltages or from zero")
{
    truce::LaneDeck deck;
    deck.header = "/run/header.spice";
    deck.netlist = "/run/netlist.spice";
    deck.level_files = {"/project/circuits/lane.spice"};
    deck.route_network = ".subckt route inp inn outp outn ref\n.ends route\n";
    deck.lane_ports = {"vdd", "vss", "iref", "bias_en", "ck", "ckb", "div_rst", "rst", "d0", "ckpar", "padp", "padn"};
    deck.timing = truce::lane_timing(127, 5e-9);
    deck.words = truce::pack_words(truce::prbs7(deck.timing.words * truce::word_bits));

    // Today's start: an operating point
    std::ostringstream plain;
    truce::write_lane_deck(plain, deck);
    CHECK(contains(plain.str(), "vsupply vdd 0 {vdd}\n"));
    CHECK_FALSE(contains(plain.str(), " uic"));
    CHECK_FALSE(contains(plain.str(), ".ic"));

    // From the power-up deck's voltages
    deck.start_conditions = ".ic v(xlane.vbn)=0.76 v(xlane.vbc)=1.135\n";
    std::ostringstream started;
    truce::write_lane_deck(started, deck);
    CHECK(contains(started.str(), "vsupply vdd 0 {vdd}\n"));
    CHECK(contains(started.str(), ".ic v(xlane.vbn)=0.76 v(xlane.vbc)=1.135\n.tran 1p "));
    CHECK(contains(started.str(), " 20.0000p uic\n"));

    // From zero, with ramped sources
    deck.start_conditions.clear();
    std::ostringstream ramps;
    truce::write_power_up_sources(ramps, truce::PowerUpRamp{});
    deck.power_up_sources = ramps.str();
    std::ostringstream zero;
    truce::write_lane_deck(zero, deck);
    CHECK_FALSE(contains(zero.str(), "vsupply vdd 0 {vdd}\n"));
    CHECK(contains(zero.str(), "vsupply vdd_src 0 pwl(0 0 "));
    CHECK_FALSE(contains(zero.str(), ".ic"));
    CHECK(contains(zero.str(), " 20.0000p uic\n"));
}

TEST_CASE("start offset delays every event by whole ckpar periods")
{
    auto base = truce::lane_timing(127, 5e-9);
    double offset = 30 * truce::word_period;
    auto late = truce::lane_timing(127, 5e-9, offset);
    CHECK_THAT(late.div_rst_fall - base.div_rst_fall, WithinAbs(offset, 1e-15));
    CHECK_THAT(late.ckpar_rise - base.ckpar_rise, WithinAbs(offset, 1e-15));
    CHECK_THAT(late.first_launch - base.first_launch, WithinAbs(offset, 1e-15));
    CHECK_THAT(late.rst_fall - base.rst_fall, WithinAbs(offset, 1e-15));
    CHECK_THAT(late.compare_start - base.compare_start, WithinAbs(offset, 1e-15));
    CHECK_THAT(late.stop - base.stop, WithinAbs(offset, 1e-15));
    CHECK(late.words == base.words);

    CHECK_THROWS(truce::lane_timing(127, 5e-9, 1e-9));
    CHECK_THROWS(truce::lane_timing(127, 5e-9, -truce::word_period));
}

TEST_CASE("the lane's output stage becomes a subcircuit with every cell's gates as ports")
{
    const std::string lane = (fs::path(TRUCE_SOURCE_DIR) / "circuits" / "lane.spice").string();
    std::ostringstream out;
    const auto ports = truce::write_output_stage(out, lane, "stage");
    const std::string text = out.str();

    // Lane ports first in the lane's order, then gp, gn and cen of cells 0 to 11
    REQUIRE(ports.size() > 36);
    CHECK(ports[0] == "vdd");
    CHECK(ports[1] == "vss");
    CHECK(ports[2] == "iref");
    CHECK(ports[ports.size() - 36] == "gp0");
    CHECK(ports[ports.size() - 25] == "gp11");
    CHECK(ports[ports.size() - 24] == "gn0");
    CHECK(ports.back() == "cen11");
    CHECK(std::find(ports.begin(), ports.end(), "padn") != ports.end());
    CHECK(std::find(ports.begin(), ports.end(), "ck") == ports.end());

    // The lane's own instance lines, continuations joined, between the subcircuit's lines
    CHECK(text.rfind(".subckt stage vdd vss iref bias_en trim0_0 ", 0) == 0);
    CHECK(contains(text, "\nxbias iref bias_en vbn vbc vdd vss bias\n"));
    CHECK(contains(text, "\nxsources vbn src0 "));
    CHECK(contains(text, "\nxcomp sns ref cmp_ck trim_en cmp_out cmp_done vdd vss trim_comp\n"));
    CHECK(contains(text, ".ends stage\n"));

    // A lane level that lacks some cells is refused
    std::ostringstream small;
    CHECK_THROWS(truce::write_output_stage(small, (cases / "power_up_lane.spice").string(), "stage"));
}
