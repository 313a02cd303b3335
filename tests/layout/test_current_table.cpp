// Current table tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <string>

#include "current_table.hpp"

using namespace current_table;
using Catch::Approx;

namespace {

bool mentions(const std::vector<std::string>& failures, const std::string& word)
{
    for (const std::string& failure : failures)
        if (failure.find(word) != std::string::npos) return true;
    return false;
}

}  // namespace

TEST_CASE("the derating to 125 C follows Black's equation at 0.9 eV")
{
    // exp(-0.9 / (2 * 8.617333e-5) * (1 / 363.15 - 1 / 398.15)), worked by hand
    CHECK(derating_125c == Approx(0.28250).epsilon(1e-4));
}

TEST_CASE("a met3 strap carries its current against a limit and drop worked by hand")
{
    Table table;

    // 2 um by 10 um at 2.2 mA: limit 6.8 * 2 * 0.2825 = 3.842 mA, drop 2.2 * 0.047 * 5 = 0.517 mV
    int through = table.wire("strap", met3, 2.2, 2.0, 10.0);
    CHECK(table.entry(through).limit_ma() == Approx(3.8420).epsilon(1e-3));
    CHECK(table.entry(through).drop_mv() == Approx(0.5170).epsilon(1e-3));
    CHECK_FALSE(table.entry(through).over());

    // The same strap gathering its current along its length drops half as much
    int gathered = table.wire("plate", met3, 2.2, 2.0, 10.0, true);
    CHECK(table.entry(gathered).drop_mv() == Approx(0.2585).epsilon(1e-3));
    CHECK(table.entry(gathered).limit_ma() == Approx(3.8420).epsilon(1e-3));

    // Twice the current is over the limit
    int doubled = table.wire("strap at twice the current", met3, 4.4, 2.0, 10.0);
    CHECK(table.entry(doubled).over());
    CHECK(mentions(table.failures(), "strap at twice the current"));
}

TEST_CASE("a cut group shares its current among its cuts")
{
    Table table;

    // 25 via2 cuts at 2.2 mA: limit 25 * 0.48 * 0.2825 = 3.390 mA, drop 2.2 * 3.41 / 25 = 0.30008 mV
    int row = table.cuts("drain via2", via2, 2.2, 25);
    CHECK(table.entry(row).limit_ma() == Approx(3.3900).epsilon(1e-3));
    CHECK(table.entry(row).drop_mv() == Approx(0.30008).epsilon(1e-4));
    CHECK(table.failures().empty());

    // Ten cuts are too few for the same current
    table.cuts("short drain via2", via2, 2.2, 10);
    CHECK(mentions(table.failures(), "short drain via2"));
}

TEST_CASE("a missing via fails the check and breaks its path")
{
    Table table;
    int strap = table.wire("strap", met4, 2.2, 2.0, 5.0);
    int missing = table.cuts("drain via3", via3, 2.2, 0);
    table.path("drain to pad pin", "unit 0", {strap, missing});
    table.limit_drop("drain to pad pin", 10);

    CHECK(std::isinf(table.entry(missing).drop_mv()));
    std::vector<std::string> failures = table.failures();
    CHECK(mentions(failures, "drain via3"));
    CHECK(mentions(failures, "drain to pad pin"));
}

TEST_CASE("stacked wires share their current as their conductances")
{
    Table table;

    // met1 0.26 um at 0.125 ohm/sq beside met3 0.74 um at 0.047 ohm/sq: shares 2.08 : 15.745
    std::vector<int> shares = table.parallel("line", {&met1, &met3}, {0.26, 0.74}, 1.0, 4.0);
    REQUIRE(shares.size() == 2);
    CHECK(table.entry(shares[0]).current_ma == Approx(0.11669).epsilon(1e-3));
    CHECK(table.entry(shares[1]).current_ma == Approx(0.88331).epsilon(1e-3));
    CHECK(table.entry(shares[0]).drop_mv() == Approx(table.entry(shares[1]).drop_mv()).epsilon(1e-9));
}

TEST_CASE("the largest drop and the spread of a kind do not depend on the order of its paths")
{
    for (bool low_first : {true, false}) {
        Table table;
        int low = table.wire("near unit", met4, 1.5, 2.0, 10.0);   // 0.3525 mV
        int high = table.wire("far unit", met4, 1.5, 1.0, 10.0);   // 0.705 mV
        if (low_first) {
            table.path("unit drain", "near", {low});
            table.path("unit drain", "far", {high});
        } else {
            table.path("unit drain", "far", {high});
            table.path("unit drain", "near", {low});
        }
        Table::Extremes found = table.extremes().at("unit drain");
        CHECK(found.largest_mv == Approx(0.705).epsilon(1e-3));
        CHECK(found.smallest_mv == Approx(0.3525).epsilon(1e-3));
        CHECK(found.largest->name == "far");

        // 0.3525 mV apart passes 0.4 mV and fails 0.3 mV
        table.limit_spread("unit drain", 0.4);
        CHECK(table.failures().empty());
        table.limit_spread("unit drain", 0.3);
        CHECK(mentions(table.failures(), "apart"));
    }
}

TEST_CASE("a drop limit with no path of its kind fails")
{
    Table table;
    table.wire("strap", met4, 1.0, 2.0, 1.0);
    table.limit_drop("vdd pin to termination", 10);
    CHECK(mentions(table.failures(), "no path"));
}

TEST_CASE("garbled entries are refused")
{
    Table table;
    CHECK_THROWS(table.wire("negative", met3, -1.0, 1.0, 1.0));
    CHECK_THROWS(table.wire("not a number", met3, NAN, 1.0, 1.0));
    CHECK_THROWS(table.wire("no width", met3, 1.0, 0.0, 1.0));
    CHECK_THROWS(table.wire("cut as wire", via2, 1.0, 1.0, 1.0));
    CHECK_THROWS(table.cuts("wire as cut", met2, 1.0, 4));
    CHECK_THROWS(table.cuts("negative count", via1, 1.0, -1));
    CHECK_THROWS(table.parallel("no widths", {&met1, &met2}, {0.3}, 1.0, 1.0));
    CHECK_THROWS(table.path("kind", "bad index", {5}));
}
