// Verilated lane logic
#include <catch2/catch_test_macros.hpp>

#include <stdexcept>

#include "cases.hpp"
#include "logic.hpp"

using namespace truce::logic;
using truce::TrimCodes;

TEST_CASE("bring-up trims every unit and reaches mission data")
{
    Case test = parse_case("about spread\nkind trim\ncrossings 5.3 4.7 5.45 4.6 5.2 7.7 2.2\n", "spread");
    Lane lane(make_plant(test));
    Status status = lane.bring_up(false);
    CHECK(status.mission);
    CHECK(status.done);
    CHECK(status.codes == TrimCodes{5, 4, 5, 4, 5, 7, 2});
    CHECK(status.failed == 0);
    CHECK(lane.taps() == truce::long_preset());
    CHECK(lane.words(4).size() == 4);
}

TEST_CASE("legs that are not thermometric are refused")
{
    Pins pins;
    pins.legs.fill(0x1f);
    CHECK(decode_codes(pins)[0] == 5);
    pins.legs[3] = 0x2f;
    CHECK_THROWS_AS(decode_codes(pins), std::runtime_error);
}

TEST_CASE("a cell on two taps is refused")
{
    Pins pins;
    pins.main = 1;
    CHECK(decode_taps(pins)[0].tap == truce::Tap::main);
    pins.post = 1;
    CHECK_THROWS_AS(decode_taps(pins), std::runtime_error);
}
