// Stream check inside the lane
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <array>
#include <cmath>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "prbs.hpp"
#include "raw.hpp"
#include "streams.hpp"

using Catch::Matchers::WithinAbs;

namespace {

constexpr double ui = 1.0 / 3e9;
constexpr double period = 2.0 * ui;
constexpr double vdd = 1.8;
constexpr double ramp = 20e-12;
constexpr double first_rise = 100e-12;
constexpr double ckpar_lag = 300e-12;
constexpr double stop = 140e-9;

// Digital waveform with linear ramps centred on its transitions
truce::Waveform levels(int start, const std::vector<std::pair<double, int>>& changes)
{
    truce::Waveform wave;
    wave.time.push_back(0.0);
    wave.value.push_back(start * vdd);
    int now = start;
    for (const auto& [t, next] : changes) {
        if (next == now)
            continue;
        wave.time.push_back(t - ramp / 2.0);
        wave.value.push_back(now * vdd);
        wave.time.push_back(t + ramp / 2.0);
        wave.value.push_back(next * vdd);
        now = next;
    }
    wave.time.push_back(stop);
    wave.value.push_back(now * vdd);
    return wave;
}

// Toggles at every rising clock edge plus an offset
truce::Waveform toggling(double offset)
{
    std::vector<std::pair<double, int>> changes;
    int level = 0;
    for (double t = first_rise + offset; t < stop - period; t += period)
        changes.push_back({t, level ^= 1});
    return levels(0, changes);
}

struct World {
    double shift_main = 0.0;          // seconds added to main's bit times
    int post2_lag_ui = 2;             // UIs by which post2 lags main
    bool post2_inverted = false;      // stream and complement swapped
    bool clock_inverted = false;
    double even_offset = 250e-12;     // after the clock's rising edge
    double odd_offset = 300e-12;
    double low_offset = 120e-12;      // after the clock's falling edge
    double high_offset = 90e-12;      // after the clock's rising edge
    double stream_delay = 140e-12;    // after the bank clock edge
    double first_launch = 0.0;
};

struct Built {
    truce::StreamWaves waves;
    std::vector<int> sent;
    truce::StreamSetup setup;
    double anchor;
};

Built build(const World& world)
{
    Built built;
    built.sent = truce::prbs7(400);

    // Bank clock, rising at first_rise + k period
    std::vector<std::pair<double, int>> clock;
    double shift = world.clock_inverted ? period / 2.0 : 0.0;
    for (double t = first_rise + shift; t < stop - period; t += period) {
        clock.push_back({t, 1});
        clock.push_back({t + period / 2.0, 0});
    }
    built.waves.clock = levels(0, clock);

    // ckpar on every eighth rising edge from edge 4, word 0 taken on edge 12
    std::vector<std::pair<double, int>> ckpar;
    for (int k = 4; first_rise + k * period < stop - 8 * period; k += 8) {
        ckpar.push_back({first_rise + k * period + ckpar_lag, 1});
        ckpar.push_back({first_rise + (k + 4) * period + ckpar_lag, 0});
    }
    built.waves.ckpar = levels(0, ckpar);
    built.anchor = first_rise + 12 * period;
    built.setup.first_launch = first_rise + 8 * period + ckpar_lag;

    // Tree outputs and latch outputs
    built.waves.even = toggling(world.even_offset);
    built.waves.odd = toggling(world.odd_offset);
    for (std::size_t s = 0; s < truce::stream_count; ++s) {
        built.waves.low_inputs[s] = toggling(period / 2.0 + world.low_offset);
        built.waves.high_inputs[s] = toggling(world.high_offset);
    }

    // Streams, pre one UI early, post one UI late and post2 two UIs late
    const std::array<int, truce::stream_count> lag = {-1, 0, 1, world.post2_lag_ui};
    for (std::size_t s = 0; s < truce::stream_count; ++s) {
        std::vector<std::pair<double, int>> bits, inverse;
        for (std::size_t n = 0; n < built.sent.size(); ++n) {
            double t = built.anchor + (truce::main_latency_ui + lag[s] + static_cast<double>(n)) * ui +
                       world.stream_delay + (s == 1 ? world.shift_main : 0.0);
            if (t > stop - ui)
                break;
            bits.push_back({t, built.sent[n]});
            inverse.push_back({t, 1 - built.sent[n]});
        }
        const bool swapped = s == 3 && world.post2_inverted;
        built.waves.streams[s] = swapped ? levels(1, inverse) : levels(0, bits);
        built.waves.complements[s] = swapped ? levels(0, bits) : levels(1, inverse);
    }

    built.setup.threshold = vdd / 2.0;
    built.setup.unit_interval = ui;
    built.setup.settled = 10e-9;
    built.setup.compare_start = built.anchor + 40 * ui;
    built.setup.compare_end = built.setup.compare_start + 140 * ui;
    return built;
}

truce::StreamResult measure(const World& world)
{
    auto built = build(world);
    return truce::measure_streams(built.waves, built.sent, built.setup);
}

}  // namespace

TEST_CASE("streams with a known answer")
{
    auto built = build(World{});
    auto result = truce::measure_streams(built.waves, built.sent, built.setup);
    for (std::size_t s = 0; s < truce::stream_count; ++s)
        CHECK(result.errors[s] == 0);
    CHECK(result.bits == 140);
    CHECK(result.main_errors_shifted > result.bits / 4);
    CHECK_THAT(result.anchor, WithinAbs(built.anchor, 0.1e-12));
    for (double delay : result.delay)
        CHECK_THAT(delay, WithinAbs(140e-12, 0.1e-12));

    // Bank: setup to the next rising edge, hold from the one before
    CHECK_THAT(result.setup_bank, WithinAbs(period - 300e-12, 0.1e-12));
    CHECK_THAT(result.hold_bank, WithinAbs(250e-12, 0.1e-12));

    // Muxes: low window from the falling edge, high window from the rising edge
    CHECK_THAT(result.setup_mux, WithinAbs(period / 2.0 - 120e-12, 0.1e-12));
    CHECK_THAT(result.hold_mux, WithinAbs(90e-12, 0.1e-12));
}

TEST_CASE("a stream one UI late gives errors")
{
    World world;
    world.shift_main = ui;
    auto result = measure(world);
    CHECK(result.errors[0] == 0);
    CHECK(result.errors[1] > result.bits / 4);
    CHECK(result.errors[2] == 0);
    CHECK(result.errors[3] == 0);
}

TEST_CASE("post2 shifted by the wrong number of UIs or inverted gives errors")
{
    for (int lag : {0, 1, 3}) {
        INFO("post2 lags main by " << lag << " UI");
        World world;
        world.post2_lag_ui = lag;
        auto result = measure(world);
        CHECK(result.errors[0] == 0);
        CHECK(result.errors[1] == 0);
        CHECK(result.errors[2] == 0);
        CHECK(result.errors[3] > result.bits / 4);
    }

    World inverted;
    inverted.post2_inverted = true;
    auto result = measure(inverted);
    CHECK(result.errors[2] == 0);
    CHECK(result.errors[3] == result.bits);
}

TEST_CASE("a bank clock on the other edge moves the slacks")
{
    World world;
    world.clock_inverted = true;
    auto result = measure(world);

    // e at 250 ps after the old rise is 83.3 ps before the new one
    CHECK_THAT(result.setup_bank, WithinAbs(period / 2.0 - 300e-12, 0.1e-12));
    CHECK_THAT(result.hold_bank, WithinAbs(period / 2.0 + 250e-12, 0.1e-12));
}

TEST_CASE("worst bank and mux slacks in both orders")
{
    World world;
    world.even_offset = 300e-12;
    world.odd_offset = 250e-12;
    auto swapped = measure(world);
    CHECK_THAT(swapped.setup_bank, WithinAbs(period - 300e-12, 0.1e-12));
    CHECK_THAT(swapped.hold_bank, WithinAbs(250e-12, 0.1e-12));

    World mux;
    mux.low_offset = 60e-12;
    mux.high_offset = 200e-12;
    auto result = measure(mux);
    CHECK_THAT(result.setup_mux, WithinAbs(period / 2.0 - 200e-12, 0.1e-12));
    CHECK_THAT(result.hold_mux, WithinAbs(60e-12, 0.1e-12));
}

TEST_CASE("a mux input outside its window gives negative slack")
{
    World world;
    world.low_offset = period / 2.0 + 30e-12;
    auto result = measure(world);
    CHECK_THAT(result.setup_mux, WithinAbs(-30e-12, 0.1e-12));
}

TEST_CASE("a missing vector or a still stream fails")
{
    truce::RawPlot plot;
    plot.variables = {"time", "v(xlane.ck_b)", "v(ckpar)"};
    plot.columns = {{0.0, 1e-9}, {0.0, 1.8}, {0.0, 1.8}};
    CHECK_THROWS_AS(truce::read_stream_waves(plot, truce::lane_stream_nodes()), std::runtime_error);

    auto built = build(World{});
    built.waves.streams[2] = levels(0, {});
    CHECK_THROWS_AS(truce::measure_streams(built.waves, built.sent, built.setup), std::runtime_error);
    auto still = build(World{});
    still.waves.streams[3] = levels(0, {});
    CHECK_THROWS_AS(truce::measure_streams(still.waves, still.sent, still.setup), std::runtime_error);

    // Every vector present but post2
    auto nodes = truce::lane_stream_nodes();
    truce::RawPlot full;
    full.variables = {"time", nodes.clock, nodes.ckpar, nodes.even, nodes.odd};
    for (const auto* group : {&nodes.low_inputs, &nodes.high_inputs, &nodes.streams, &nodes.complements})
        for (const auto& name : *group)
            full.variables.push_back(name);
    full.columns.assign(full.variables.size(), {0.0, 1e-9});
    CHECK_NOTHROW(truce::read_stream_waves(full, nodes));
    for (const auto& name : {nodes.streams[3], nodes.complements[3], nodes.low_inputs[3], nodes.high_inputs[3]}) {
        INFO(name);
        auto missing = full;
        for (auto& variable : missing.variables)
            if (variable == name)
                variable = "v(other)";
        CHECK_THROWS_AS(truce::read_stream_waves(missing, nodes), std::runtime_error);
    }

    auto late = build(World{});
    late.setup.first_launch = stop;
    CHECK_THROWS_AS(truce::measure_streams(late.waves, late.sent, late.setup), std::runtime_error);
}

TEST_CASE("the lane saves every stream node")
{
    auto list = truce::save_list(truce::lane_stream_nodes());
    for (const char* name : {"v(xlane.ck_b)", "v(xlane.e)", "v(xlane.o)", "v(xlane.xffe.em)", "v(xlane.xffe.oh)",
                             "v(xlane.smain)", "v(xlane.spostb)", "v(xlane.spost2)", "v(xlane.spost2b)"})
        CHECK(list.find(name) != std::string::npos);
    CHECK(list.find("ckpar") == std::string::npos);
}
