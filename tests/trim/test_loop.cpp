// Trim loop figure tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <vector>

#include "loop.hpp"

using namespace truce::trim;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::filesystem::path cases = std::filesystem::path(TRUCE_SOURCE_DIR) / "tests" / "cases" / "trim_loop";

LoopStatistics plant(double leg_sigma, double offset0_sigma, double offset1_sigma)
{
    LoopStatistics statistics;
    statistics.samples = 2;
    statistics.unit_sigma_steps = 0.15;
    statistics.leg_sigma = leg_sigma;
    CornerStatistics corner;
    corner.corner = "tt";
    corner.samples = 2;
    corner.step_mv = 12.0;
    corner.offset_leg_mean_steps = {0.23, 0.51};
    corner.offset_leg_sigma_steps = {offset0_sigma, offset1_sigma};
    statistics.corners = {corner, corner};
    statistics.corners[1].corner = "ff";
    statistics.corners[1].step_mv = 10.0;
    return statistics;
}

double mean_leg(const Die& die)
{
    double sum = 0.0;
    for (double leg : die.leg)
        sum += leg;
    return sum / static_cast<double>(die.leg.size());
}

}  // namespace

TEST_CASE("the share over the limit counts only values above it")
{
    CHECK(share_over_pct({1.0, 1.6, 0.2, 1.5}, 1.5) == Approx(25.0));
    CHECK(share_over_pct({1.6, 1.7, 0.2, 1.2}, 1.5) == Approx(50.0));
    CHECK(share_over_pct({0.1, 0.2}, 1.5) == 0.0);
    CHECK_THROWS(share_over_pct({}, 1.5));
    CHECK_THROWS(share_over_pct({0.1, NAN}, 1.5));
}

TEST_CASE("the 99th percentile is the nearest rank, in either order")
{
    std::vector<double> rising;
    for (int n = 1; n <= 100; ++n)
        rising.push_back(0.01 * n);
    std::vector<double> falling(rising.rbegin(), rising.rend());
    CHECK(percentile(rising, 99.0) == Approx(0.99));
    CHECK(percentile(falling, 99.0) == Approx(0.99));
    CHECK(percentile(rising, 50.0) == Approx(0.50));

    // 200 values: rank 198
    std::vector<double> two_hundred;
    for (int n = 0; n < 200; ++n)
        two_hundred.push_back((n * 37) % 200);
    CHECK(percentile(two_hundred, 99.0) == 197.0);

    CHECK_THROWS(percentile({}, 99.0));
    CHECK_THROWS(percentile({1.0, 2.0}, 0.0));
    CHECK_THROWS(percentile({1.0, 2.0}, 101.0));
    CHECK_THROWS(percentile({1.0, NAN}, 99.0));
}

TEST_CASE("statistics come from known decisions")
{
    // Sample 1: units 0.1 step either side of code 5 and one on it, threshold midway between -1 and 0 mV,
    // offset legs of 0.2 and 0.5 step. Sample 2: units at 5.7, 5.3 and five at 5.5, threshold midway
    // between -3 and 3 mV, offset legs of 0.3 and 0.56 step. Steps of 10 mV.
    LoopStatistics statistics = derive_statistics(cases / "runs");
    CHECK(statistics.samples == 2);
    CHECK(statistics.unit_sigma_steps == Approx(std::sqrt(0.14 / 12.0)).epsilon(1e-9));
    CHECK(statistics.leg_sigma == Approx(0.0).margin(1e-12));
    REQUIRE(statistics.corners.size() == 1);
    const CornerStatistics& tt = statistics.corners[0];
    CHECK(tt.corner == "tt");
    CHECK(tt.samples == 2);
    CHECK(tt.step_mv == Approx(10.0));
    CHECK(tt.common_mean_steps == Approx(0.25));
    CHECK(tt.common_sigma_steps == Approx(std::sqrt(0.125)));
    CHECK(tt.offset_mean_mv == Approx(-0.25));
    CHECK(tt.offset_sigma_mv == Approx(std::sqrt(0.125)));
    CHECK(tt.offset_leg_mean_steps[0] == Approx(0.25));
    CHECK(tt.offset_leg_sigma_steps[0] == Approx(std::sqrt(0.005)));
    CHECK(tt.offset_leg_mean_steps[1] == Approx(0.53));
    CHECK(tt.offset_leg_sigma_steps[1] == Approx(std::sqrt(0.0018)));

    // Written and read back
    std::stringstream text;
    write_statistics(text, statistics, "the test runs");
    CHECK(text.str().rfind("# the test runs\n", 0) == 0);
    std::filesystem::path file = std::filesystem::temp_directory_path() / "truce_trim_loop_statistics.txt";
    {
        std::ofstream out(file);
        out << text.str();
    }
    LoopStatistics read = read_statistics(file);
    CHECK(read.unit_sigma_steps == Approx(statistics.unit_sigma_steps).epsilon(1e-3));
    CHECK(read.corners.at(0).offset_mean_mv == Approx(-0.25));
    CHECK(read.corners.at(0).offset_leg_mean_steps[0] == Approx(0.25));
    CHECK(read.corners.at(0).offset_leg_sigma_steps[1] == Approx(std::sqrt(0.0018)).epsilon(1e-3));
    std::filesystem::remove(file);
}

TEST_CASE("the committed statistics read")
{
    LoopStatistics statistics = read_statistics(cases / "trim_c48d56c.txt");
    CHECK(statistics.samples == 24);
    REQUIRE(statistics.corners.size() == 3);
    CHECK(statistics.unit_sigma_steps > 0.1);
    CHECK(statistics.unit_sigma_steps < 0.2);
    for (const auto& corner : statistics.corners) {
        CHECK(corner.offset_leg_mean_steps[0] > 0.2);
        CHECK(corner.offset_leg_mean_steps[0] < 0.26);
        CHECK(corner.offset_leg_mean_steps[1] > 0.48);
        CHECK(corner.offset_leg_mean_steps[1] < 0.55);
    }
}

TEST_CASE("a die's offset legs are the corner's, in steps of its mean leg")
{
    // Without spread the legs are exactly the corner's means
    Die die = draw_die(plant(0.0, 0.0, 0.0), 0, 1);
    CHECK(die.corner == 0);
    CHECK(die.ohms == Approx(300.0));
    CHECK(die.offset_leg[0] == Approx(0.23 * leg_amps));
    CHECK(die.offset_leg[1] == Approx(0.51 * leg_amps));
    CHECK(die.reference(0) == Approx(reference_amps));
    CHECK(die.reference(1) == Approx(reference_amps + 0.23 * leg_amps));
    CHECK(die.reference(2) == Approx(reference_amps + 0.51 * leg_amps));
    CHECK(die.reference(3) == Approx(reference_amps + 0.74 * leg_amps));
    CHECK(draw_die(plant(0.0, 0.0, 0.0), 1, 1).ohms == Approx(250.0));

    // With unit legs spread, an offset leg follows the die's mean leg
    die = draw_die(plant(0.05, 0.0, 0.0), 3, 1);
    CHECK(mean_leg(die) != Approx(leg_amps).epsilon(1e-4));
    CHECK(die.offset_leg[0] / mean_leg(die) == Approx(0.23));
    CHECK(die.offset_leg[1] / mean_leg(die) == Approx(0.51));
}

TEST_CASE("the offset legs spread over the dice as the corner's samples do")
{
    // Unequal sigmas in both orders, so a swapped leg or a factor of 2 shows
    for (auto [first, second] : {std::pair{0.01, 0.03}, std::pair{0.03, 0.01}}) {
        LoopStatistics statistics = plant(0.02, first, second);
        std::vector<double> legs[2];
        for (std::size_t index = 0; index < 4000; ++index) {
            Die die = draw_die(statistics, index, 7);
            for (int leg = 0; leg < 2; ++leg)
                legs[leg].push_back(die.offset_leg[leg] / mean_leg(die));
        }
        const double means[2] = {0.23, 0.51}, sigmas[2] = {first, second};
        for (int leg = 0; leg < 2; ++leg) {
            double sum = 0.0, squares = 0.0;
            for (double value : legs[leg])
                sum += value;
            double average = sum / static_cast<double>(legs[leg].size());
            for (double value : legs[leg])
                squares += (value - average) * (value - average);
            double spread = std::sqrt(squares / static_cast<double>(legs[leg].size() - 1));
            CHECK(average == Approx(means[leg]).margin(0.003));
            CHECK(spread == Approx(sigmas[leg]).epsilon(0.1));
        }
    }
    CHECK_THROWS(draw_die(LoopStatistics{}, 0, 1));
}

TEST_CASE("missing or garbled runs and statistics fail")
{
    CHECK_THROWS(derive_statistics(cases / "missing"));
    CHECK_THROWS(derive_statistics(cases / "garbled"));
    CHECK_THROWS(derive_statistics(cases / "no_corner"));
    CHECK_THROWS(read_statistics(cases / "missing.txt"));
    CHECK_THROWS(read_statistics(cases / "garbled_statistics.txt"));
    CHECK_THROWS(read_statistics(cases / "unnamed_statistics.txt"));
}

TEST_CASE("missing or garbled offset legs fail")
{
    CHECK_THROWS_WITH(derive_statistics(cases / "no_offset_leg"), ContainsSubstring("offset1_steps 0 times"));
    CHECK_THROWS_WITH(derive_statistics(cases / "garbled_offset_leg"), ContainsSubstring("'0.2.00' is not a number"));
    CHECK_THROWS_WITH(derive_statistics(cases / "negative_offset_leg"),
                      ContainsSubstring("offset1_steps does not raise the reference"));
    CHECK_THROWS_WITH(read_statistics(cases / "statistics_without_offset_legs.txt"), ContainsSubstring("cannot read"));
    CHECK_THROWS_WITH(read_statistics(cases / "garbled_offset_statistics.txt"),
                      ContainsSubstring("'0.01x7' is not a number"));
    CHECK_THROWS_WITH(read_statistics(cases / "negative_offset_statistics.txt"),
                      ContainsSubstring("an offset leg that is not positive"));
    CHECK_THROWS_WITH(read_statistics(cases / "swapped_offset_statistics.txt"),
                      ContainsSubstring("where offset0_mean_steps belongs"));
}
