// Trim figure tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>

#include "figures.hpp"

using namespace truce;
using namespace truce::trim;
using Catch::Approx;

TEST_CASE("the worst weight error is taken against the mean of seven")
{
    // One unit 2 % high: mean 1.002857, error 1.7094 %
    UnitCurrents high{1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.02};
    CHECK(worst_weight_error_pct(high) == Approx(1.709402).epsilon(1e-5));

    // The same unit first gives the same figure
    UnitCurrents first{1.02, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0};
    CHECK(worst_weight_error_pct(first) == Approx(1.709402).epsilon(1e-5));

    // A low unit that is further off wins, whichever comes first
    UnitCurrents low_last{2e-3, 2.01e-3, 2e-3, 2e-3, 2e-3, 2e-3, 1.97e-3};
    UnitCurrents low_first{1.97e-3, 2e-3, 2e-3, 2e-3, 2e-3, 2.01e-3, 2e-3};
    double expected = 100.0 * (1.997142857e-3 - 1.97e-3) / 1.997142857e-3;
    CHECK(worst_weight_error_pct(low_last) == Approx(expected).epsilon(1e-6));
    CHECK(worst_weight_error_pct(low_first) == Approx(expected).epsilon(1e-6));

    UnitCurrents equal{};
    equal.fill(2e-3);
    CHECK(worst_weight_error_pct(equal) == 0.0);
}

TEST_CASE("weights that are missing or garbled are refused")
{
    UnitCurrents missing{2e-3, 2e-3, 2e-3, 0.0, 2e-3, 2e-3, 2e-3};
    CHECK_THROWS(worst_weight_error_pct(missing));
    UnitCurrents garbled{2e-3, NAN, 2e-3, 2e-3, 2e-3, 2e-3, 2e-3};
    CHECK_THROWS(worst_weight_error_pct(garbled));
    UnitCurrents negative{2e-3, 2e-3, -2e-3, 2e-3, 2e-3, 2e-3, 2e-3};
    CHECK_THROWS(worst_weight_error_pct(negative));
}

TEST_CASE("codes at either limit count as failed")
{
    CHECK(failed_units({5, 5, 5, 5, 5, 5, 5}) == 0);
    CHECK(failed_units({0, 5, 5, 5, 5, 5, 10}) == 2);
    CHECK(failed_units({10, 1, 9, 4, 6, 3, 0}) == 2);
    CHECK_THROWS(failed_units({5, 5, 11, 5, 5, 5, 5}));
    CHECK_THROWS(failed_units({5, -1, 5, 5, 5, 5, 5}));
}

TEST_CASE("trim-to-mission differences keep their sign and unit")
{
    UnitCurrents mission{2.00e-3, 2.00e-3, 2.00e-3, 2.00e-3, 2.00e-3, 2.00e-3, 2.00e-3};
    UnitCurrents trim{1.99e-3, 1.99e-3, 1.99e-3, 1.99e-3, 1.99e-3, 1.99e-3, 1.998e-3};
    auto difference = trim_to_mission_pct(mission, trim);
    CHECK(difference[0] == Approx(0.5).epsilon(1e-9));
    CHECK(difference[6] == Approx(0.1).epsilon(1e-9));
    CHECK(spread(difference) == Approx(0.4).epsilon(1e-9));

    // A unit that gains in mission and one that loses
    auto swapped = trim_to_mission_pct(trim, mission);
    CHECK(swapped[0] < 0.0);
    CHECK(spread(swapped) == Approx(0.4).epsilon(0.01));

    UnitCurrents missing = trim;
    missing[3] = NAN;
    CHECK_THROWS(trim_to_mission_pct(mission, missing));
}

TEST_CASE("the spread is the same in either order")
{
    CHECK(spread({0.3, 0.1, 0.2, 0.2, 0.2, 0.2, 0.2}) == Approx(0.2));
    CHECK(spread({0.1, 0.2, 0.2, 0.2, 0.2, 0.2, 0.3}) == Approx(0.2));
    CHECK(spread({-0.1, 0.2, 0.2, 0.2, 0.2, 0.2, 0.3}) == Approx(0.4));
    CHECK_THROWS(spread({0.1, NAN, 0.2, 0.2, 0.2, 0.2, 0.3}));
}

TEST_CASE("a waveform is sampled between its points")
{
    std::vector<double> time{0.0, 1e-9, 3e-9};
    std::vector<double> value{0.0, 1.8, 0.0};
    CHECK(sample_at(time, value, 0.5e-9) == Approx(0.9));
    CHECK(sample_at(time, value, 2.5e-9) == Approx(0.45));
    CHECK(sample_at(time, value, 1e-9) == Approx(1.8));
    CHECK(sample_at(time, value, 0.0) == 0.0);
    CHECK_THROWS(sample_at(time, value, 4e-9));
    CHECK_THROWS(sample_at(time, {0.0, 1.8}, 0.5e-9));
    CHECK_THROWS(sample_at({0.0, 2e-9, 1e-9}, value, 0.5e-9));
    CHECK_THROWS(sample_at({}, {}, 0.0));
}

TEST_CASE("a unit crosses the reference where its sense voltage meets it")
{
    // 12 mV a step, 4 mV above the reference at code 5: the crossing is a third of a step lower
    CHECK(crossing_code(5, 4e-3, -56e-3, 64e-3) == Approx(5.0 - 1.0 / 3.0));

    // 6 mV below it at code 4: half a step higher
    CHECK(crossing_code(4, -6e-3, -48e-3, 72e-3) == Approx(4.5));

    // A sense voltage that rises with the code, as swapped legs or a swapped sign give, is refused
    CHECK_THROWS(crossing_code(5, 4e-3, 64e-3, -56e-3));
    CHECK_THROWS(crossing_code(5, 4e-3, 1e-3, 1e-3));
    CHECK_THROWS(crossing_code(11, 4e-3, -56e-3, 64e-3));
    CHECK_THROWS(crossing_code(5, NAN, -56e-3, 64e-3));
}

TEST_CASE("the comparator threshold lies between its answers")
{
    // Answers 0 up to -0.4 mV and 1 from +0.6 mV, in either order
    std::vector<Decision> decisions{{-3e-3, false}, {0.6e-3, true}, {-0.4e-3, false}, {5e-3, true}};
    CHECK(comparator_threshold(decisions) == Approx(0.1e-3));
    std::vector<Decision> reversed(decisions.rbegin(), decisions.rend());
    CHECK(comparator_threshold(reversed) == Approx(0.1e-3));

    // Swapped answers move it to the other side
    std::vector<Decision> swapped{{-3e-3, true}, {0.6e-3, false}, {-0.4e-3, true}, {5e-3, false}};
    CHECK(comparator_threshold(swapped) == Approx(1.0e-3));

    // One-sided or garbled answers are refused
    CHECK_THROWS(comparator_threshold({{1e-3, true}, {2e-3, true}}));
    CHECK_THROWS(comparator_threshold({}));
    CHECK_THROWS(comparator_threshold({{1e-3, true}, {NAN, false}}));
}
