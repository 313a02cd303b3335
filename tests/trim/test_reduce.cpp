// Loop circuit tests
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <string>
#include <vector>

#include "reduce.hpp"

using namespace truce::trim;

namespace {

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// Two units with their legs, an array of two cells and every sense switch, a comparator resistor
std::string netlist()
{
    std::string text = "* cells\n.subckt bias iref vbn vdd vss\n"
                       "xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5\n"
                       "xdecc0 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n.ends bias\n";
    text += ".subckt drv_sources vbn src0 src1 srcref trim0_0 trim1_0 vdd vss\n";
    for (int unit = 0; unit < 2; ++unit) {
        std::string u = std::to_string(unit);
        text += "xunit" + u + " src" + u + " vbn vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=90\n";
        for (int leg = 0; leg < 10; ++leg) {
            std::string name = u + "_" + std::to_string(leg);
            text += "xleg" + name + " leg" + name + " vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2\n";
            text += "xlegsw" + name + " src" + u + " trim" + name + " leg" + name +
                    " vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\n";
        }
    }
    text += "xref srcref vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=100\n.ends drv_sources\n";
    text += ".subckt drv_array src0 src1 srcref gp0 gp1 cen0 cen1\n"
            "+ sense0 sense1 sense2 sense3 sense4 sense5 sense6 vbc sns ref padp padn vdd vss\n"
            "X0 com0 cg0 src0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15\n"
            "X1 com1 cg1 src1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15\n"
            "X2 vbc cen1 cg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "X3 com1 gp1 padp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15\n"
            "X4 vdd padp vss sky130_fd_pr__res_high_po_5p73 l=2.25\n"
            "X5 srcref cgref ref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15\n";
    for (int unit = 0; unit < 7; ++unit) {
        std::string u = std::to_string(unit);
        text += "X" + std::to_string(10 + unit) + " com" + u + " sense" + u + " sns vss sky130_fd_pr__nfet_01v8_lvt "
                "w=12 l=0.15\n";
    }
    text += "Cw0 com0 sns 1e-16\nCw1 cg1 vbc 2e-16\nCw2 com1 sns 3e-16\nCw3 gp1 padp 4e-16\nCw4 com9 padp 5e-16\n"
            ".ends drv_array\n";
    text += ".subckt trim_comp sns ref vdd vss\n"
            "xrs0 vdd sns vss sky130_fd_pr__res_high_po w=5.73 l=9.3\n"
            "xload sns ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends trim_comp\n";
    return text;
}

const std::vector<std::pair<std::string, std::string>> placed = {
    {"bias", "xbias"}, {"drv_sources", "xsources"}, {"drv_array", "xarray"}, {"trim_comp", "xcomp"}};

}  // namespace

TEST_CASE("a unit's loop circuit keeps its own legs and cell")
{
    std::string text = loop_netlist(netlist(), 0);

    // Unit 0 keeps its legs, unit 1 keeps only its source
    CHECK(contains(text, "\nxleg0_9 leg0_9 "));
    CHECK(contains(text, "\nxlegsw0_0 src0 trim0_0 "));
    CHECK_FALSE(contains(text, "xleg1_"));
    CHECK_FALSE(contains(text, "xlegsw1_"));
    CHECK(contains(text, "\nxunit1 src1 vbn "));
    CHECK(contains(text, "\nxref srcref "));

    // The array keeps cell 0, the reference cell, the terminations and every sense switch
    CHECK(contains(text, "\nX0 com0 cg0 src0 "));
    CHECK(contains(text, "\nX5 srcref cgref ref "));
    CHECK(contains(text, "\nX4 vdd padp vss "));
    CHECK_FALSE(contains(text, "\nX1 "));
    CHECK_FALSE(contains(text, "\nX2 "));
    CHECK_FALSE(contains(text, "\nX3 "));
    for (int unit = 0; unit < 7; ++unit)
        CHECK(contains(text, "\nX" + std::to_string(10 + unit) + " com" + std::to_string(unit) + " sense"));

    // Capacitors stay where both nets still hold something
    CHECK(contains(text, "\nCw0 com0 sns "));
    CHECK(contains(text, "\nCw2 com1 sns "));
    CHECK(contains(text, "\nCw3 gp1 padp "));
    CHECK_FALSE(contains(text, "Cw1 "));
    CHECK_FALSE(contains(text, "Cw4 "));

    // The port lines, the other blocks and the ends are as they were
    CHECK(contains(text, ".subckt drv_array src0 src1 srcref gp0 gp1 cen0 cen1\n+ sense0 "));
    CHECK(contains(text, "xrs0 vdd sns vss sky130_fd_pr__res_high_po w=5.73 l=9.3\n"));
    CHECK(contains(text, ".ends drv_sources\n"));
}

TEST_CASE("the other unit's circuit swaps the legs")
{
    std::string text = loop_netlist(netlist(), 1);
    CHECK(contains(text, "\nxleg1_0 "));
    CHECK_FALSE(contains(text, "xleg0_"));
    CHECK(contains(text, "\nX1 com1 cg1 src1 "));
    CHECK(contains(text, "\nX3 com1 gp1 padp "));
    CHECK(contains(text, "\nCw1 cg1 vbc "));
    CHECK_FALSE(contains(text, "\nX0 "));
}

TEST_CASE("a netlist that the loop circuit cannot be cut from is refused")
{
    CHECK_THROWS(loop_netlist(netlist(), 7));
    CHECK_THROWS(loop_netlist(netlist(), -1));

    // Unit 3 has no legs here, a block is missing, a subcircuit has no end
    CHECK_THROWS(loop_netlist(netlist(), 3));
    std::string text = netlist();
    CHECK_THROWS(loop_netlist(text.substr(0, text.find(".subckt drv_array")), 0));
    CHECK_THROWS(loop_netlist(text.substr(0, text.rfind(".ends")), 0));

    // Too few sense switches, and a capacitor without a value
    std::string fewer = text;
    fewer.erase(fewer.find("X16 "), fewer.find("\n", fewer.find("X16 ")) - fewer.find("X16 ") + 1);
    CHECK_THROWS(loop_netlist(fewer, 0));
    std::string garbled = text;
    garbled.replace(garbled.find("Cw0 com0 sns 1e-16"), 18, "Cw0 com0");
    CHECK_THROWS(loop_netlist(garbled, 0));
}

TEST_CASE("every kit device's mismatch is named")
{
    auto vectors = mismatch_vectors(netlist(), placed);
    auto has = [&](const std::string& name) { return std::find(vectors.begin(), vectors.end(), name) != vectors.end(); };
    CHECK(has("@m.xbias.xdiode.msky130_fd_pr__nfet_01v8[delvto]"));
    CHECK(has("@c.xbias.xdecc0.c1[capacitance]"));
    CHECK(has("@m.xsources.xleg1_9.msky130_fd_pr__nfet_01v8[delvto]"));
    CHECK(has("@m.xarray.x3.msky130_fd_pr__nfet_01v8_lvt[delvto]"));
    CHECK(has("@r.xarray.x4.x0.rhead[resistance]"));
    CHECK(has("@r.xarray.x4.x0.rbody[resistance]"));
    CHECK(has("@r.xcomp.xrs0.rbody[resistance]"));
    CHECK(has("@m.xcomp.xload.msky130_fd_pr__pfet_01v8[delvto]"));
    CHECK(vectors.size() == 2 + 43 + 14 + 3);

    // The loop circuit of unit 0 names only what it holds
    auto reduced = mismatch_vectors(loop_netlist(netlist(), 0), placed);
    CHECK(reduced.size() == vectors.size() - 20 - 3);

    // A device with no rule, or a block that is not there, is refused
    std::string unknown = netlist();
    unknown.replace(unknown.find("sky130_fd_pr__pfet_01v8 w=1"), 23, "sky130_fd_pr__pfet_g5v0d10v5");
    CHECK_THROWS(mismatch_vectors(unknown, placed));
    CHECK_THROWS(mismatch_vectors(netlist(), {{"clkdiv", "xclkdiv"}}));
}
