// Output stage network of the current and trim decks
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <sstream>
#include <stdexcept>
#include <string>

#include "output_network.hpp"

namespace {

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::size_t count(const std::string& text, const std::string& part)
{
    std::size_t found = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++found;
    return found;
}

std::string written(const truce::OutputNetwork& network)
{
    std::ostringstream out;
    truce::write_output_network(out, network);
    return out.str();
}

}  // namespace

TEST_CASE("one network for the current deck and the trim bench")
{
    truce::OutputNetwork current;
    current.vdd = 1.71;
    current.ac_sources = true;
    std::string text = written(current);

    CHECK(contains(text, "vsupply vdd 0 1.71\niiref 0 iref 100u\nriref iref 0 1meg\n"));
    CHECK_FALSE(contains(text, "varray"));
    CHECK(contains(text, "xbias iref bias_en vbn vbc vdd 0 bias\n"));

    // Sources with the offset legs after srcref, then seventy trim legs
    CHECK(contains(text, "xsources vbn src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref "
                         "ref_offset0 ref_offset1\n+ trim0_0 trim0_1 "));
    CHECK(contains(text, " trim6_8 trim6_9 vdd 0 drv_sources\n"));
    for (int unit = 0; unit < 7; ++unit)
        CHECK(count(text, " trim" + std::to_string(unit) + "_") == 10);
    for (int cell = 0; cell < 12; ++cell) {
        std::string c = std::to_string(cell);
        CHECK(contains(text, "vmeter_src" + c + " cas" + c + " src" + c + " 0\n"));
    }
    CHECK(contains(text, "vmeter_srcref casref srcref 0\n"));

    // Array on vdd, comparator, pads, load and the ac sources
    CHECK(contains(text, "sense6 trim_en vbc sns ref padp padn vdd 0 drv_array\n"));
    CHECK(contains(text, "xcomp sns ref cmp_ck trim_en cmp_out cmp_done vdd 0 trim_comp\n"));
    CHECK(contains(text, "cpadp padp 0 2e-13\ncpadn padn 0 2e-13\nrload padp padn 100\n"));
    CHECK(contains(text, "iacp 0 padp dc 0 ac 1\niacn padn 0 dc 0 ac 1\n"));

    // The trim bench's array has its own supply and no ac sources
    truce::OutputNetwork trim;
    trim.vdd = 1.89;
    trim.array_supply = true;
    text = written(trim);
    CHECK(contains(text, "vsupply vdd 0 1.89\nvarray vdd_array 0 1.89\n"));
    CHECK(contains(text, "sense6 trim_en vbc sns ref padp padn vdd_array 0 drv_array\n"));
    CHECK(contains(text, "xcomp sns ref cmp_ck trim_en cmp_out cmp_done vdd 0 trim_comp\n"));
    CHECK_FALSE(contains(text, " ac 1\n"));
    CHECK(count(text, " drv_sources\n") == 1);
}

TEST_CASE("a network of garbled values is refused")
{
    truce::OutputNetwork network;
    std::ostringstream out;
    network.vdd = 0.0;
    CHECK_THROWS_AS(truce::write_output_network(out, network), std::invalid_argument);
    network.vdd = std::nan("");
    CHECK_THROWS_AS(truce::write_output_network(out, network), std::invalid_argument);
    network = {};
    network.load_ohms = -100.0;
    CHECK_THROWS_AS(truce::write_output_network(out, network), std::invalid_argument);
    network = {};
    network.pad_farads = 200.0;
    CHECK_THROWS_AS(truce::write_output_network(out, network), std::invalid_argument);
    CHECK(out.str().empty());
}
