// Logic bench cases and reference LFSR
#include <catch2/catch_test_macros.hpp>

#include <stdexcept>
#include <string>

#include "cases.hpp"
#include "prbs.hpp"

using namespace truce::logic;
using truce::TrimCodes;

namespace {

const std::string minimal = "about two units\nkind trim\n";

}  // namespace

TEST_CASE("a case file gives its keys")
{
    Case test = parse_case(minimal + "mode short   # trailing comment\n"
                                     "crossings 4.9 5.1 5 5 5 5 5\n"
                                     "decision_cycles never\n"
                                     "expect_failed 0 6\n"
                                     "modes long short\n",
                           "sample");
    CHECK(test.about == "two units");
    CHECK(test.short_mode);
    CHECK(test.crossings[0] == 4.9);
    CHECK(test.crossings[1] == 5.1);
    CHECK(test.decision_cycles < 0.0);
    REQUIRE(test.failed);
    CHECK(*test.failed == 0x41);
    CHECK(test.modes == std::vector<bool>{false, true});
}

TEST_CASE("a garbled case file is refused")
{
    CHECK_THROWS_AS(parse_case("kind trim\n", "no_about"), std::invalid_argument);
    CHECK_THROWS_AS(parse_case("about x\n", "no_kind"), std::invalid_argument);
    CHECK_THROWS_AS(parse_case(minimal + "crossings 5 5 5\n", "six_short"), std::invalid_argument);
    CHECK_THROWS_AS(parse_case(minimal + "crossings 5 5 5 5 5 5 5x\n", "garbled"), std::invalid_argument);
    CHECK_THROWS_AS(parse_case(minimal + "expect_codes 5 5 5 5 5 5 11\n", "range"), std::invalid_argument);
    CHECK_THROWS_AS(parse_case(minimal + "colour blue\n", "unknown"), std::invalid_argument);
    CHECK_THROWS_AS(parse_case(minimal + "mode long\nmode short\n", "twice"), std::invalid_argument);
    CHECK_THROWS_AS(parse_case(minimal + "expect_mission maybe\n", "yes_no"), std::invalid_argument);
    CHECK_THROWS_AS(parse_case(minimal + "noise_volts nan\n", "nan"), std::invalid_argument);
}

TEST_CASE("expected codes are the highest below the reference")
{
    Case test = parse_case(minimal + "crossings 4.9 5.1 9.5 1.5 0.5 -3 12\n", "codes");
    TrimCodes codes = expected_codes(make_plant(test));
    CHECK(codes == TrimCodes{4, 5, 9, 1, 0, 0, 10});

    // A positive offset reads every unit higher, so codes fall
    test.offset_volts = 12e-3 * 0.5;
    CHECK(expected_codes(make_plant(test))[1] == 4);
}

TEST_CASE("the reference LFSR gives known bits")
{
    // PRBS7 equals the lane's own generator
    CHECK(lfsr_bits(6, 7, 300) == truce::prbs7(300));

    // PRBS31 from all ones: 28 zeros, three ones, then b[31] = b[3] ^ b[0]
    auto bits = lfsr_bits(28, 31, 40);
    for (int n = 0; n < 28; ++n)
        REQUIRE(bits[n] == 0);
    CHECK(bits[28] == 1);
    CHECK(bits[29] == 1);
    CHECK(bits[30] == 1);
    CHECK(bits[31] == 0);
    CHECK(bits[34] == 0);

    // A swapped tap order is refused
    CHECK_THROWS_AS(lfsr_bits(7, 6, 10), std::invalid_argument);
}
