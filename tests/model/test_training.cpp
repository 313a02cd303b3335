// Training and long runs
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <algorithm>
#include <cmath>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <random>
#include <sstream>

#include "link.hpp"
#include "synthetic.hpp"

using truce::model::Link;

namespace {

const std::filesystem::path source_dir = TRUCE_SOURCE_DIR;

truce::TrimCodes edge_codes()
{
    truce::TrimCodes codes;
    codes.fill(truce::reset_code);
    return codes;
}

double cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

double loss_db(const truce::Route& route)
{
    return -20 * std::log10(std::abs(truce::s21_analytic(route, 1.5e9)));
}

struct Case {
    std::filesystem::path route;
    bool long_mode;
};

// A unit whose pad step takes a share of its swing two UIs late, as an echo would
truce::model::Blocks late_echo_blocks(double share)
{
    const auto shape = [share](double t) {
        return (1.0 - share) * synthetic::smooth_step(t) + share * synthetic::smooth_step(t - 2 * truce::model::unit_interval);
    };
    return synthetic::blocks(shape, shape);
}

// A unit whose pad step creeps up by a share two and four UIs late, a resonance at half the bit
// rate. Its pulse has cursors 1, 0, a, 0, a: the post2 tap shortens that, the post tap cannot.
truce::model::Blocks even_echo_blocks(double share)
{
    const double ui = truce::model::unit_interval;
    const auto shape = [share, ui](double t) {
        const auto rise = [](double at) { return 0.5 * (synthetic::smooth_step(at) + 1.0); };
        return 2.0 * (rise(t) + share * rise(t - 2 * ui) + share * rise(t - 4 * ui)) / (1.0 + 2.0 * share) - 1.0;
    };
    return synthetic::blocks(shape, shape, shape, shape, 2000);
}

bool on_post2(const truce::Taps& taps)
{
    for (const auto& setting : taps)
        if (setting.tap == truce::Tap::post2)
            return true;
    return false;
}

}  // namespace

TEST_CASE("training opens the eye on the project's and the test routes")
{
    const Case cases[] = {{source_dir / "channel/long.toml", true},
                          {source_dir / "channel/short.toml", false},
                          {source_dir / "tests/cases/routes/board_14db.toml", true},
                          {source_dir / "tests/cases/routes/long_16db.toml", true}};
    const auto blocks = synthetic::blocks();
    const truce::model::Noise noise;
    std::cout << "training with synthetic blocks, " << truce::model::estimate_label(noise) << std::endl;
    for (const Case& c : cases) {
        const truce::Route route = truce::read_route(c.route.string());
        const Link link(blocks, route);
        const truce::Taps preset = c.long_mode ? truce::long_preset() : truce::short_preset();

        const double before = cpu_seconds();
        const auto training = truce::model::train(link, edge_codes(), preset, noise);
        const double spent = cpu_seconds() - before;
        const double preset_eye = training.trace.front().eye_1e12;
        std::cout << "  " << route.name << " (" << loss_db(route) << " dB at 1.5 GHz): preset "
                  << preset_eye * 1e3 << " mV, trained " << training.eye_1e12 * 1e3 << " mV in "
                  << training.trace.size() << " steps, " << spent << " s CPU\n"
                  << "    trained taps " << truce::model::describe(training.taps) << std::endl;

        REQUIRE(training.trace.front().taps == preset);
        REQUIRE(training.trace.back().taps == training.taps);
        REQUIRE(training.eye_1e12 >= preset_eye);
        for (std::size_t n = 1; n < training.trace.size(); ++n)
            REQUIRE(training.trace[n].eye_1e12 > training.trace[n - 1].eye_1e12);
        REQUIRE(preset_eye >= 25e-3);

        // The trained eye holds on the whole bathtub
        const auto eye = link.stat_eye(training.taps, edge_codes(), noise);
        REQUIRE(eye.height_1e12 >= training.eye_1e12 - 0.5e-3);
    }
}

TEST_CASE("the training trace is written with a header and one row a step")
{
    truce::model::Training training;
    training.trace = {{truce::long_preset(), 0.0312}, {truce::long_preset(), 0.0456}};
    std::ostringstream out;
    truce::model::write_training_csv(out, training);
    REQUIRE(out.str() == "step,eye_1e12_mv_estimate\n0,31.2000\n1,45.6000\n");
}

TEST_CASE("settings and estimates are labelled")
{
    REQUIRE(truce::model::describe(truce::long_preset()) ==
            "pre -0.75, main +5.219, post -2, post2 +0 units (cells main main main main main post- post- pre- pre- main main main)");
    REQUIRE(truce::model::describe(truce::short_preset()) ==
            "pre +0, main +3, post -0.5, post2 +0 units (cells main main main off off off off post- off off off off)");
    REQUIRE(truce::model::estimate_label({}) == "estimate from the link model, 2 mV rms noise and 2 ps rms jitter");
}

TEST_CASE("PRBS31 follows its recurrence")
{
    const auto bits = truce::model::prbs31(4000);
    for (std::size_t n = 31; n < bits.size(); ++n)
        REQUIRE(bits[n] == (bits[n - 28] ^ bits[n - 31]));
    std::size_t ones = 0;
    for (int bit : bits)
        ones += static_cast<std::size_t>(bit);
    REQUIRE(ones > 1800);
    REQUIRE(ones < 2200);
}

TEST_CASE("a million PRBS31 bits through the long route")
{
    const Link link(synthetic::blocks(), truce::read_route((source_dir / "channel/long.toml").string()));
    const truce::model::Noise noise;
    const auto taps = truce::long_preset();

    const double before = cpu_seconds();
    const auto run = truce::model::long_run(link, taps, edge_codes(), 1'000'000, noise);
    std::cout << "long route, long preset: " << run.errors << " errors in " << run.bits << " PRBS31 bits, sampled "
              << run.sample_time * 1e9 << " ns after each ck edge (" << truce::model::estimate_label(noise) << "), "
              << cpu_seconds() - before << " s CPU" << std::endl;
    REQUIRE(run.bits == 1'000'000);
    REQUIRE(run.errors == 0);

    // A sample half a UI from the best phase errs often
    const auto eye = link.stat_eye(taps, edge_codes(), noise);
    const double crossing = eye.delay + eye.best_phase - 0.5 * truce::model::unit_interval;
    const auto bad = truce::model::long_run(link, taps, edge_codes(), 100'000, crossing, noise);
    std::cout << "  sampled half a UI off: " << bad.errors << " errors in " << bad.bits << " bits" << std::endl;
    REQUIRE(bad.errors > 1'000);
    REQUIRE(bad.errors < 40'000);

    REQUIRE_THROWS_AS(truce::model::long_run(link, taps, edge_codes(), 0, noise), std::invalid_argument);
}

TEST_CASE("the bathtub and a long run of random bits agree where errors are common")
{
    const auto route = truce::read_route((source_dir / "channel/long.toml").string());
    const truce::model::Noise noise;
    const auto taps = truce::long_preset();

    // Independent bits, because PRBS31 ties bits 28 and 31 apart within the route's memory
    std::vector<int> bits(1'000'000);
    std::mt19937 random(truce::model::long_run_seed);
    for (int& bit : bits)
        bit = static_cast<int>(random() & 1u);

    const auto fast = synthetic::single_pole(150e-12, 30e-12);
    const auto slow = synthetic::single_pole(150e-12, 90e-12);
    // Equal edges, a rise three times faster than the fall, and edges after a change that differ from
    // the clean ones
    for (const auto& figures :
         {synthetic::blocks(), synthetic::blocks(fast, slow), synthetic::blocks(slow, slow, fast, fast)}) {
        const Link link(figures, route);
        const auto eye = link.stat_eye(taps, edge_codes(), noise);

        // Take the phase whose estimate lies nearest 1e-3 on each side of the best phase
        for (int side : {-1, 1}) {
            std::size_t chosen = 0;
            double distance = 1e9;
            for (std::size_t i = 0; i < eye.phase.size(); ++i)
                if ((eye.phase[i] - eye.best_phase) * side > 0 && std::abs(eye.log10_ber[i] + 3.0) < distance) {
                    distance = std::abs(eye.log10_ber[i] + 3.0);
                    chosen = i;
                }
            REQUIRE(distance < 0.5);

            const auto run = truce::model::long_run(link, taps, edge_codes(), bits, eye.delay + eye.phase[chosen], noise);
            const double expected = std::pow(10.0, eye.log10_ber[chosen]) * static_cast<double>(bits.size());
            std::cout << "long route at " << eye.phase[chosen] * 1e12 << " ps: " << run.errors << " errors in "
                      << run.bits << " random bits against " << expected << " from the bathtub" << std::endl;
            REQUIRE(run.errors > 0.85 * expected);
            REQUIRE(run.errors < 1.15 * expected);
        }
    }
}

TEST_CASE("short-route training keeps to the cells and taps of its mode")
{
    const auto blocks = synthetic::blocks();
    const truce::Route route = truce::read_route((source_dir / "channel/short.toml").string());
    const Link link(blocks, route);
    const auto space = truce::model::short_route_space();
    const truce::Taps preset = truce::short_preset();

    // Check the space against the preset
    for (int cell = 0; cell < truce::cell_count; ++cell)
        CHECK(space.cells[cell] == (preset[cell].tap != truce::Tap::off));
    CHECK_FALSE(space.pre);
    CHECK_FALSE(space.post2);

    // Train within it
    const auto training = truce::model::train(link, edge_codes(), preset, {}, space);
    std::cout << "short route, short-route space: " << truce::model::describe(training.taps) << ", "
              << training.eye_1e12 * 1e3 << " mV" << std::endl;
    CHECK(training.eye_1e12 >= training.trace.front().eye_1e12);
    for (int cell = 0; cell < truce::cell_count; ++cell) {
        CHECK(training.taps[cell].tap != truce::Tap::pre);
        CHECK(training.taps[cell].tap != truce::Tap::post2);
        if (!space.cells[cell])
            CHECK(training.taps[cell].tap == truce::Tap::off);
    }

    // The whole space turns more cells on and opens the eye further
    const auto free = truce::model::train(link, edge_codes(), preset);
    CHECK(free.eye_1e12 > training.eye_1e12);

    // A start outside the space is refused
    CHECK_THROWS(truce::model::train(link, edge_codes(), truce::long_preset(), {}, space));

    // Short-route mode gates post2 even where it would help
    const Link echo(late_echo_blocks(0.2), route);
    const auto gated = truce::model::train(echo, edge_codes(), preset, {}, space);
    CHECK_FALSE(on_post2(gated.taps));
    CHECK(gated.taps == gated.three_tap.taps);
    CHECK(gated.eye_1e12 == gated.three_tap.eye_1e12);
}

TEST_CASE("post2 takes current only where it raises the eye")
{
    const truce::Route line = synthetic::matched_line(600e-12);
    truce::model::TrainingSpace three_only;
    three_only.post2 = false;

    // No ISI at all: the four-tap search must leave the three-tap result as it is
    {
        const Link link(synthetic::blocks(), line);
        const auto four = truce::model::train(link, edge_codes(), truce::long_preset());
        const auto three = truce::model::train(link, edge_codes(), truce::long_preset(), {}, three_only);
        std::cout << "matched line: three taps " << three.eye_1e12 * 1e3 << " mV, four taps " << four.eye_1e12 * 1e3
                  << " mV, " << truce::model::describe(four.taps) << std::endl;
        REQUIRE(four.taps == three.taps);
        REQUIRE(four.eye_1e12 == three.eye_1e12);
        REQUIRE(four.three_tap.taps == three.taps);
        REQUIRE_FALSE(on_post2(four.taps));
        REQUIRE(three.three_tap.taps == three.taps);
    }

    // Echoes of the step two and four UIs late: post2 cancels part of them with the opposite sign
    {
        const Link link(even_echo_blocks(0.3), line);
        const auto four = truce::model::train(link, edge_codes(), truce::long_preset());
        const auto three = truce::model::train(link, edge_codes(), truce::long_preset(), {}, three_only);
        const double post2 = truce::model::tap_units(four.taps, truce::Tap::post2);
        const double main = truce::model::tap_units(four.taps, truce::Tap::main);
        std::cout << "echoes two and four UIs late: three taps " << three.eye_1e12 * 1e3 << " mV, four taps "
                  << four.eye_1e12 * 1e3 << " mV, " << truce::model::describe(four.taps) << std::endl;
        REQUIRE(four.three_tap.taps == three.taps);
        REQUIRE(four.three_tap.eye_1e12 == three.eye_1e12);
        REQUIRE(four.eye_1e12 > three.eye_1e12 + 10e-3);
        REQUIRE(post2 < -0.1 * main);
        REQUIRE(post2 > -0.4 * main);

        // Every step after the three-tap result puts a cell on post2 and raises the eye
        bool after = false;
        for (std::size_t n = 1; n < four.trace.size(); ++n) {
            REQUIRE(four.trace[n].eye_1e12 > four.trace[n - 1].eye_1e12 + 1e-5);
            if (after)
                REQUIRE(on_post2(four.trace[n].taps));
            after = after || four.trace[n].taps == four.three_tap.taps;
        }
        REQUIRE(after);
    }
}

TEST_CASE("training refuses a start on post2")
{
    const Link link(synthetic::blocks(), synthetic::matched_line(600e-12));
    truce::Taps start = truce::long_preset();
    start[11] = {truce::Tap::post2, true};
    REQUIRE_THROWS_AS(truce::model::train(link, edge_codes(), start), std::invalid_argument);
}

TEST_CASE("three taps are compared with four on every route of a folder")
{
    const auto blocks = synthetic::blocks();
    const auto paths = truce::model::route_files((source_dir / "tests/cases/routes").string());
    REQUIRE(paths.size() >= 5);
    REQUIRE(std::is_sorted(paths.begin(), paths.end()));

    // Long-route mode on the long route and one test route
    const auto long_mode = truce::model::compare_taps(
        blocks, edge_codes(), {(source_dir / "channel/long.toml").string(), paths.front()}, false);
    REQUIRE(long_mode.size() == 2);
    REQUIRE(long_mode[0].route == "long");
    for (const auto& taps : long_mode) {
        std::cout << "synthetic blocks, " << taps.route << ": three taps " << taps.three_1e12 * 1e3
                  << " mV, four taps " << taps.four_1e12 * 1e3 << " mV, post2 "
                  << truce::model::tap_units(taps.four, truce::Tap::post2) << " units, " << taps.cpu_seconds
                  << " s CPU" << std::endl;
        REQUIRE_FALSE(on_post2(taps.three));
        if (taps.four == taps.three)
            REQUIRE(taps.four_1e12 == taps.three_1e12);
        else
            REQUIRE(on_post2(taps.four));
        REQUIRE(taps.four_1e12 > taps.three_1e12 - 0.5e-3);
    }

    // Short-route mode gates post2, so its two results are one
    const auto short_mode =
        truce::model::compare_taps(blocks, edge_codes(), {(source_dir / "channel/short.toml").string()}, true);
    REQUIRE(short_mode.size() == 1);
    REQUIRE(short_mode[0].route == "short");
    REQUIRE(short_mode[0].four == short_mode[0].three);
    REQUIRE(short_mode[0].four_1e12 == short_mode[0].three_1e12);
    REQUIRE(short_mode[0].four_1e12 > 25e-3);
}

TEST_CASE("a missing route folder, a name unfit for a figure or a repeated route throws")
{
    const auto blocks = synthetic::blocks();
    const std::filesystem::path work = TRUCE_WORK_DIR;
    std::filesystem::create_directories(work / "no_routes");
    REQUIRE_THROWS_AS(truce::model::route_files((work / "absent").string()), std::invalid_argument);
    REQUIRE_THROWS_AS(truce::model::route_files((work / "no_routes").string()), std::invalid_argument);

    // A name with a dash would make a figure name that the sign-off cannot read
    const auto short_route = source_dir / "channel/short.toml";
    std::ifstream in(short_route);
    std::stringstream text;
    text << in.rdbuf();
    std::string renamed = text.str();
    const auto at = renamed.find("name = \"short\"");
    REQUIRE(at != std::string::npos);
    renamed.replace(at, 14, "name = \"short-2\"");
    const auto dashed = work / "dashed.toml";
    std::ofstream(dashed) << renamed;
    REQUIRE_THROWS_AS(truce::model::compare_taps(blocks, edge_codes(), {dashed.string()}, true), std::invalid_argument);

    REQUIRE_THROWS_AS(truce::model::compare_taps(blocks, edge_codes(), {short_route.string(), short_route.string()}, true),
                      std::invalid_argument);
    REQUIRE_THROWS_AS(truce::model::compare_taps(blocks, edge_codes(), {}, true), std::invalid_argument);
    REQUIRE_THROWS(truce::model::compare_taps(blocks, edge_codes(), {(work / "absent.toml").string()}, true));
}
