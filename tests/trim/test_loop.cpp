// Trim loop figure tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <vector>

#include "loop.hpp"

using namespace truce::trim;
using Catch::Approx;

namespace {

const std::filesystem::path cases = std::filesystem::path(TRUCE_SOURCE_DIR) / "tests" / "cases" / "trim_loop";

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
    // Sample 1: units 0.1 step either side of code 5 and one on it, threshold midway between -1 and 0 mV.
    // Sample 2: units at 5.7, 5.3 and five at 5.5, threshold midway between -3 and 3 mV. Steps of 10 mV.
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
    std::filesystem::remove(file);
}

TEST_CASE("the committed statistics read")
{
    LoopStatistics statistics = read_statistics(cases / "ci_11fe186.txt");
    CHECK(statistics.samples == 24);
    CHECK(statistics.corners.size() == 3);
    CHECK(statistics.unit_sigma_steps > 0.1);
    CHECK(statistics.unit_sigma_steps < 0.2);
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
