// Verilated lane logic
#include <catch2/catch_test_macros.hpp>

#include <stdexcept>

#include "cases.hpp"
#include "logic.hpp"

using namespace truce::logic;
using truce::Tap;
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
    CHECK(decode_taps(pins)[0].tap == Tap::main);
    pins.post = 1;
    CHECK_THROWS_AS(decode_taps(pins), std::runtime_error);

    // post2 alone on cell 11, then with main
    Pins late;
    late.post2 = 0x800;
    CHECK(decode_taps(late)[11].tap == Tap::post2);
    CHECK(decode_taps(late)[10].tap == Tap::off);
    CHECK(cells_on(late) == 0x800);
    late.main = 0x800;
    CHECK_THROWS_AS(decode_taps(late), std::runtime_error);
}

TEST_CASE("a trained post2 setting survives the registers and the pins")
{
    Case test = parse_case("about round trip\nkind trim\n", "round_trip");
    Lane lane(make_plant(test));
    REQUIRE(lane.bring_up(false).mission);

    // Cell 9 moves from main in place, cell 4 from main with its sign flipped, cell 8 from pre
    truce::Taps taps = truce::long_preset();
    taps[9] = {Tap::post2, false};
    taps[4] = {Tap::post2, true};
    taps[8] = {Tap::post2, true};
    lane.write_taps(taps);
    CHECK(lane.taps() == taps);
    CHECK(lane.pins().post2 == 0x310);
    CHECK(lane.read(address::cell0 + 4) == 0x0c);
    CHECK(lane.read(address::cell0 + 9) == 0x04);
    CHECK(lane.read(address::cell0 + 5) == 0x0b);

    // Back to the preset
    lane.write_taps(truce::long_preset());
    CHECK(lane.taps() == truce::long_preset());
    CHECK(lane.pins().post2 == 0);
}
