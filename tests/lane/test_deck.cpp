// Lane deck
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <filesystem>
#include <sstream>
#include <stdexcept>
#include <string>

#include "lane_deck.hpp"
#include "prbs.hpp"

namespace fs = std::filesystem;
using Catch::Matchers::WithinAbs;

namespace {

const fs::path cases = fs::path(TRUCE_SOURCE_DIR) / "tests" / "cases" / "lane";

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

TEST_CASE("subcircuit ports follow continuation lines")
{
    auto ports = truce::subckt_ports((cases / "ports.spice").string(), "lane");
    std::vector<std::string> expected = {"vdd", "vss", "iref", "d0", "d1", "d2", "ckpar", "padp", "padn"};
    CHECK(ports == expected);
    CHECK(truce::subckt_ports((cases / "ports.spice").string(), "other").size() == 3);
    CHECK_THROWS(truce::subckt_ports((cases / "ports.spice").string(), "missing"));
    CHECK_THROWS(truce::subckt_ports((cases / "absent.spice").string(), "lane"));
}

TEST_CASE("long-route preset")
{
    using truce::control_high;
    const auto mode = truce::Mode::long_route;
    for (int cell = 0; cell < 12; ++cell) {
        INFO("cell " << cell);
        bool main = cell <= 4 || cell >= 9;
        bool post = cell == 5 || cell == 6;
        bool pre = cell == 7 || cell == 8;
        CHECK(control_high("main" + std::to_string(cell), mode) == main);
        CHECK(control_high("post" + std::to_string(cell), mode) == post);
        CHECK(control_high("pre" + std::to_string(cell), mode) == pre);
        CHECK(control_high("sign" + std::to_string(cell), mode) == (pre || post));
        CHECK_FALSE(control_high("post2_" + std::to_string(cell), mode));
    }
    CHECK_FALSE(control_high("short_mode", mode));
    CHECK(control_high("bias_en", mode));
}

TEST_CASE("short-route preset")
{
    using truce::control_high;
    const auto mode = truce::Mode::short_route;
    for (int cell = 0; cell < 12; ++cell) {
        INFO("cell " << cell);
        CHECK(control_high("main" + std::to_string(cell), mode) == (cell <= 2));
        CHECK(control_high("post" + std::to_string(cell), mode) == (cell == 7));
        CHECK_FALSE(control_high("pre" + std::to_string(cell), mode));
        CHECK(control_high("sign" + std::to_string(cell), mode) == (cell == 7));
        CHECK_FALSE(control_high("post2_" + std::to_string(cell), mode));
    }
    CHECK(control_high("short_mode", mode));
}

TEST_CASE("trim code 5 and trim off in mission")
{
    using truce::control_high;
    for (auto mode : {truce::Mode::long_route, truce::Mode::short_route}) {
        for (int unit = 0; unit < 7; ++unit)
            for (int leg = 0; leg < 10; ++leg)
                CHECK(control_high("trim" + std::to_string(unit) + "_" + std::to_string(leg), mode) == (leg < 5));
        CHECK_FALSE(control_high("sense3", mode));
        CHECK_FALSE(control_high("trim_en", mode));
        CHECK_FALSE(control_high("cmp_ck", mode));
        CHECK_FALSE(control_high("ref_offset0", mode));
        CHECK_FALSE(control_high("ref_offset1", mode));
        CHECK_THROWS_AS(control_high("spare", mode), std::invalid_argument);
        CHECK_THROWS_AS(control_high("main12", mode), std::invalid_argument);
        CHECK_THROWS_AS(control_high("sense7", mode), std::invalid_argument);
        CHECK_THROWS_AS(control_high("trim7_0", mode), std::invalid_argument);
        CHECK_THROWS_AS(control_high("trim0_10", mode), std::invalid_argument);
    }
}

TEST_CASE("run timing")
{
    auto timing = truce::lane_timing(300, 1.5e-9);

    // Words launch half a ckpar period after ckpar rises
    CHECK_THAT(timing.first_launch - timing.ckpar_rise, WithinAbs(truce::word_period / 2.0, 1e-15));
    CHECK(timing.div_rst_fall < timing.ckpar_rise);
    CHECK(timing.div_rst_fall > 0.0);
    CHECK(timing.rst_fall > timing.ckpar_rise + truce::word_period);
    CHECK(timing.compare_start > timing.rst_fall + 1.5e-9);

    // Two whole PRBS7 periods fit in 300 bits
    CHECK_THAT(timing.energy_end - timing.compare_start, WithinAbs(254 * truce::unit_interval, 1e-15));
    CHECK(timing.stop >= timing.compare_start + 301.5 * truce::unit_interval);
    CHECK(timing.first_launch + static_cast<double>(timing.words - 1) * truce::word_period >= timing.stop);

    CHECK_THROWS(truce::lane_timing(100, 1e-9));
}

TEST_CASE("trained taps and codes reach the ports")
{
    using truce::control_high;
    truce::LaneSettings settings;
    settings.taps = truce::short_preset();
    settings.taps[4] = {truce::Tap::pre, true};
    settings.codes = {0, 1, 2, 3, 9, 10, 5};
    settings.short_mode = true;

    CHECK(control_high("pre4", settings));
    CHECK(control_high("sign4", settings));
    CHECK_FALSE(control_high("main4", settings));
    CHECK(control_high("main2", settings));
    CHECK_FALSE(control_high("main3", settings));
    CHECK(control_high("short_mode", settings));

    // Thermometric legs: code k has legs 0 to k-1 on
    for (int unit = 0; unit < truce::unit_count; ++unit)
        for (int leg = 0; leg < 10; ++leg) {
            INFO("unit " << unit << " leg " << leg);
            CHECK(control_high("trim" + std::to_string(unit) + "_" + std::to_string(leg), settings) ==
                  (leg < settings.codes[unit]));
        }

    settings.codes[2] = 11;
    CHECK_THROWS_AS(control_high("trim2_0", settings), std::invalid_argument);
    settings.codes[2] = 2;

    // post2 is the post pin of cell 2, and post2_3 the post2 pin of cell 3
    settings.taps[2] = {truce::Tap::post, true};
    settings.taps[3] = {truce::Tap::post2, true};
    CHECK(control_high("post2", settings));
    CHECK_FALSE(control_high("post2_2", settings));
    CHECK(control_high("post2_3", settings));
    CHECK_FALSE(control_high("post3", settings));
    CHECK_FALSE(control_high("main3", settings));
    CHECK(control_high("sign3", settings));
    for (int cell = 0; cell < truce::cell_count; ++cell)
        if (cell != 3)
            CHECK_FALSE(control_high("post2_" + std::to_string(cell), settings));
    CHECK_THROWS_AS(control_high("post2_12", settings), std::invalid_argument);
    CHECK_THROWS_AS(control_high("post2_", settings), std::invalid_argument);
    settings.codes[2] = -1;
    CHECK_THROWS_AS(control_high("trim2_0", settings), std::invalid_argument);
}

TEST_CASE("deck drives every lane port")
{
    truce::LaneDeck deck;
    deck.header = "/run/header.spice";
    deck.netlist = "/run/netlist.spice";
    deck.level_files = {"/project/circuits/lane.spice"};
    deck.route_network = ".subckt route inp inn outp outn ref\n.ends route\n";
    deck.lane_ports = {"vdd", "vss", "iref", "bias_en", "ck", "ckb", "div_rst", "rst", "short_mode", "d0", "d15",
                       "ckpar", "main0", "post2", "post2_0", "post2_11", "sign5", "trim2_7", "padp", "padn"};
    deck.settings.taps[11] = {truce::Tap::post2, true};
    deck.timing = truce::lane_timing(300, 1e-9);
    deck.words = truce::pack_words(truce::prbs7(deck.timing.words * truce::word_bits));

    std::ostringstream out;
    truce::write_lane_deck(out, deck);
    std::string text = out.str();
    CHECK(text.rfind("* Truce lane, long route, long-route mode\n", 0) == 0);
    CHECK(contains(text, ".include /run/header.spice\n.include /run/netlist.spice\n"));
    CHECK(contains(text, "xlane vdd 0 iref bias_en ck ckb div_rst rst short_mode d0 d15 ckpar main0 post2 post2_0 "
                         "post2_11 sign5 trim2_7 padp padn lane\n"));
    CHECK(contains(text, "rmain0 high main0 1k\n"));
    CHECK(contains(text, "rpost2 0 post2 1k\n"));
    CHECK(contains(text, "rpost2_0 0 post2_0 1k\n"));
    CHECK(contains(text, "rpost2_11 high post2_11 1k\n"));
    CHECK(contains(text, " v(xlane.spost2) "));
    CHECK(contains(text, " v(xlane.spost2b)"));
    CHECK(contains(text, "rsign5 high sign5 1k\n"));
    CHECK(contains(text, "rtrim2_7 0 trim2_7 1k\n"));
    CHECK(contains(text, "rshort_mode 0 short_mode 1k\n"));
    CHECK(contains(text, "xroute padp padn farp farn 0 route\n"));
    CHECK(contains(text, "rfar farp farn 100\n"));
    CHECK(contains(text, "rck ck_src ck 50\n"));
    CHECK(contains(text, ".options method=trap klu bypass=1 gminsteps=0 reltol=2e-3\n"));
    CHECK(contains(text, "vd15 d15_src 0 pwl("));

    // A port the bench does not know stops the deck
    for (const char* port : {"scan_in", "d16"}) {
        INFO(port);
        auto ports = deck.lane_ports;
        deck.lane_ports.push_back(port);
        std::ostringstream rejected;
        CHECK_THROWS_AS(truce::write_lane_deck(rejected, deck), std::invalid_argument);
        deck.lane_ports = ports;
    }
}

TEST_CASE("cell settings as a user writes them")
{
    auto setting = truce::parse_cell_setting("11=post2-");
    CHECK(setting.cell == 11);
    CHECK(setting.tap == truce::CellTap{truce::Tap::post2, true});
    setting = truce::parse_cell_setting("2=post");
    CHECK(setting.cell == 2);
    CHECK(setting.tap == truce::CellTap{truce::Tap::post, false});
    CHECK(truce::parse_cell_setting("0=pre-").tap == truce::CellTap{truce::Tap::pre, true});
    CHECK(truce::parse_cell_setting("7=main").tap == truce::CellTap{truce::Tap::main, false});
    CHECK(truce::parse_cell_setting("9=off").tap == truce::CellTap{});

    for (const char* text : {"", "11", "=post2", "12=main", "-1=main", "1x=main", "3=post3", "3=", "3=-", "4=off-",
                             "5=post2--", "5=Post2", "100=main"}) {
        INFO(text);
        CHECK_THROWS_AS(truce::parse_cell_setting(text), std::invalid_argument);
    }
}
