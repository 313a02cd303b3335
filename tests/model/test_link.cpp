// Route network and far end
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <stdexcept>
#include <vector>

#include "link.hpp"
#include "synthetic.hpp"

using Catch::Matchers::WithinAbs;
using truce::model::Link;
using truce::model::unit_interval;

namespace {

constexpr double line_delay = 600e-12;
constexpr double edge_at = 200e-12;
constexpr double fine_step = 0.5e-12;

// The far-end pins and the 50 ohm each way form a pole of 25 ohm and 200 fF
constexpr double pin_tau = 25.0 * 200e-15;

// Share left of a unit step through poles tau and pin_tau, t after it starts
double left(double t, double tau)
{
    return (tau * std::exp(-t / tau) - pin_tau * std::exp(-t / pin_tau)) / (tau - pin_tau);
}

truce::Taps one_cell(int cell, truce::Tap tap, bool sign = false)
{
    truce::Taps taps{};
    taps[cell] = {tap, sign};
    return taps;
}

truce::TrimCodes edge_codes()
{
    truce::TrimCodes codes;
    codes.fill(truce::reset_code);
    return codes;
}

// Bits of zeros with ones from first to the end
std::vector<int> step_bits(std::size_t first, std::size_t count)
{
    std::vector<int> bits(count, 0);
    for (std::size_t n = first; n < count; ++n)
        bits[n] = 1;
    return bits;
}

// First time the wave crosses a level upwards
double crossing(const truce::Waveform& wave, double level)
{
    for (std::size_t i = 1; i < wave.value.size(); ++i)
        if (wave.value[i - 1] < level && wave.value[i] >= level) {
            const double share = (level - wave.value[i - 1]) / (wave.value[i] - wave.value[i - 1]);
            return wave.time[i - 1] + share * (wave.time[i] - wave.time[i - 1]);
        }
    throw std::runtime_error("no crossing");
}

}  // namespace

TEST_CASE("a lossless matched route passes an ideal step at its level after its delay")
{
    const Link link(synthetic::blocks(synthetic::ideal_step(edge_at), synthetic::ideal_step(edge_at)),
                    synthetic::matched_line(line_delay));
    REQUIRE_THAT(link.route_delay(), WithinAbs(line_delay, 1e-15));
    REQUIRE_THAT(std::abs(link.transfer(0.0)), WithinAbs(1.0, 1e-9));

    // The pin pole takes 3.5 ps to half height
    const auto wave = link.far_end(step_bits(4, 12), one_cell(0, truce::Tap::main), edge_codes(), fine_step);
    const double expected = 4 * unit_interval + edge_at + line_delay + 3.5e-12;
    REQUIRE_THAT(wave.value.front(), WithinAbs(-synthetic::unit_volts, 1e-6));
    REQUIRE_THAT(truce::sample(wave, expected + 500e-12), WithinAbs(synthetic::unit_volts, 1e-4));
    const double measured = crossing(wave, 0.0);
    INFO("half height at " << measured * 1e12 << " ps, expected " << expected * 1e12 << " ps");
    REQUIRE_THAT(measured, WithinAbs(expected, 3e-12));
}

TEST_CASE("a single-pole edge gives its known pulse")
{
    const double tau = 150e-12;
    const Link link(synthetic::blocks(synthetic::single_pole(edge_at, tau), synthetic::single_pole(edge_at, tau)),
                    synthetic::matched_line(line_delay));
    std::vector<int> bits(12, 0);
    bits[4] = 1;
    const auto wave = link.far_end(bits, one_cell(0, truce::Tap::main), edge_codes(), fine_step);

    // Rise for a UI, then the decay of two edges
    const double arrival = 4 * unit_interval + edge_at + line_delay;
    const double a = synthetic::unit_volts;
    const double peak = -a + 2 * a * (1 - left(unit_interval, tau));
    const double after = -a + 2 * a * (left(unit_interval, tau) - left(2 * unit_interval, tau));
    REQUIRE_THAT(truce::sample(wave, arrival + unit_interval), WithinAbs(peak, 0.005 * a));
    REQUIRE_THAT(truce::sample(wave, arrival + 2 * unit_interval), WithinAbs(after, 0.005 * a));
}

TEST_CASE("a set sign takes the falling edge for a rising bit")
{
    const double fast = 50e-12;
    const double slow = 150e-12;
    const Link link(synthetic::blocks(synthetic::single_pole(edge_at, fast), synthetic::single_pole(edge_at, slow)),
                    synthetic::matched_line(line_delay));
    const auto bits = step_bits(4, 12);
    const double probe = 4 * unit_interval + edge_at + line_delay + 100e-12;
    const double a = synthetic::unit_volts;

    const auto plain = link.far_end(bits, one_cell(0, truce::Tap::main, false), edge_codes(), fine_step);
    const auto inverted = link.far_end(bits, one_cell(0, truce::Tap::main, true), edge_codes(), fine_step);
    REQUIRE_THAT(inverted.value.front(), WithinAbs(a, 1e-5));
    REQUIRE_THAT(truce::sample(plain, probe), WithinAbs(a * (1 - 2 * left(100e-12, fast)), 0.005 * a));
    REQUIRE_THAT(truce::sample(inverted, probe), WithinAbs(a * (2 * left(100e-12, slow) - 1), 0.005 * a));
}

TEST_CASE("an edge a UI after a change takes its own record")
{
    // Edges after a change come 30 ps earlier than clean ones, or 30 ps later
    for (double shift : {-30e-12, 30e-12}) {
        INFO("edges after a change moved by " << shift * 1e12 << " ps");
        const Link link(synthetic::blocks(synthetic::ideal_step(edge_at), synthetic::ideal_step(edge_at),
                                          synthetic::ideal_step(edge_at + shift),
                                          synthetic::ideal_step(edge_at + shift)),
                        synthetic::matched_line(line_delay));
        const auto taps = one_cell(0, truce::Tap::main);
        const double arrival = edge_at + line_delay + 3.5e-12;

        // 0 0 1 takes the clean rise, 1 0 1 the rise after a fall
        const auto clean = link.far_end({0, 0, 0, 0, 1, 1, 1, 1}, taps, edge_codes(), fine_step);
        REQUIRE_THAT(crossing(clean, 0.0), WithinAbs(4 * unit_interval + arrival, 3e-12));
        const auto after = link.far_end({0, 0, 1, 1, 1, 0, 1, 1, 1, 1}, taps, edge_codes(), fine_step);
        truce::Waveform late;
        for (std::size_t i = 0; i < after.time.size(); ++i)
            if (after.time[i] > 5.5 * unit_interval + arrival) {
                late.time.push_back(after.time[i]);
                late.value.push_back(after.value[i]);
            }
        REQUIRE_THAT(crossing(late, 0.0), WithinAbs(6 * unit_interval + arrival + shift, 3e-12));

        // 0 1 0 falls on the record after a rise: its 1 lasts a UI plus the shift
        const auto lone = link.far_end({0, 0, 0, 1, 0, 0, 0}, taps, edge_codes(), fine_step);
        double above = 0.0;
        for (std::size_t i = 0; i < lone.time.size(); ++i)
            if (lone.value[i] > 0.0)
                above += fine_step;
        REQUIRE_THAT(above, WithinAbs(unit_interval + shift, 3e-12));
    }
}

TEST_CASE("pre leads main by a UI, post lags it by a UI and post2 by two")
{
    const Link link(synthetic::blocks(), synthetic::matched_line(line_delay));
    const auto bits = step_bits(6, 14);
    auto half_height = [&](truce::Tap tap) {
        return crossing(link.far_end(bits, one_cell(0, tap), edge_codes(), fine_step), 0.0);
    };
    const double pre = half_height(truce::Tap::pre);
    const double main = half_height(truce::Tap::main);
    const double post = half_height(truce::Tap::post);
    const double post2 = half_height(truce::Tap::post2);
    REQUIRE_THAT(main - pre, WithinAbs(unit_interval, 1e-12));
    REQUIRE_THAT(post - main, WithinAbs(unit_interval, 1e-12));
    REQUIRE_THAT(post2 - main, WithinAbs(2 * unit_interval, 1e-12));
}

TEST_CASE("a cell on post2 gives the main pulse two UIs late, inverted by its sign")
{
    // Unequal edges, so that a set sign shows as the other edge
    const Link link(synthetic::blocks(synthetic::single_pole(edge_at, 50e-12), synthetic::single_pole(edge_at, 150e-12)),
                    synthetic::matched_line(line_delay));
    std::vector<int> bits(16, 0);
    bits[5] = 1;
    const double late = 2 * unit_interval;
    for (bool sign : {false, true}) {
        INFO("sign " << sign);
        const auto main = link.far_end(bits, one_cell(3, truce::Tap::main, sign), edge_codes(), fine_step);
        const auto post2 = link.far_end(bits, one_cell(3, truce::Tap::post2, sign), edge_codes(), fine_step);
        const auto plain = link.far_end(bits, one_cell(3, truce::Tap::post2, false), edge_codes(), fine_step);
        double worst = 0.0;
        double peak = 0.0;
        for (double t = 0.0; t < main.time.back() - late; t += 5e-12) {
            worst = std::max(worst, std::abs(truce::sample(post2, t + late) - truce::sample(main, t)));
            peak = std::max(peak, std::abs(truce::sample(main, t)));
        }
        REQUIRE(peak > 0.5 * synthetic::unit_volts);
        REQUIRE(worst < 1e-3 * synthetic::unit_volts);

        // The pulse of a set sign falls where the plain one rises
        const double top = 5 * unit_interval + late + edge_at + line_delay + unit_interval;
        REQUIRE(truce::sample(plain, top) > 0.5 * synthetic::unit_volts);
        if (sign)
            REQUIRE(truce::sample(post2, top) < -0.5 * synthetic::unit_volts);
    }
}

TEST_CASE("the record of a post2 cell holds its whole response")
{
    const Link link(synthetic::blocks(), truce::read_route(std::string(TRUCE_SOURCE_DIR) + "/channel/long.toml"));
    const auto main = link.bit_edges(one_cell(0, truce::Tap::main), edge_codes());
    const auto post2 = link.bit_edges(one_cell(0, truce::Tap::post2), edge_codes());
    const std::size_t shift = 2 * truce::model::phases_per_ui;
    REQUIRE(post2.rise.size() == main.rise.size());
    for (std::size_t j = 0; j + shift < main.rise.size(); j += 7)
        REQUIRE(post2.rise[j + shift] == main.rise[j]);
    for (std::size_t j = 0; j < shift; ++j)
        REQUIRE(post2.fall[j] == 0.0);

    // The last sample of post2's record is the end of the unit's own response
    REQUIRE(post2.rise.back() == main.rise.back());
    REQUIRE(post2.fall_after_rise.back() == main.fall_after_rise.back());
    REQUIRE(post2.high == main.high);
}

TEST_CASE("trim codes scale the units and fine cells take a unit's edge by their current")
{
    const Link link(synthetic::blocks(), synthetic::matched_line(line_delay));
    truce::TrimCodes codes = edge_codes();
    codes[2] = 10;

    // Unit 2 at code 10 carries 1.1 times its edge-code current
    const auto unit = link.bit_edges(one_cell(2, truce::Tap::main), codes);
    REQUIRE_THAT(unit.high, WithinAbs(1.1 * synthetic::unit_volts, 1e-6));
    const auto half = link.bit_edges(one_cell(7, truce::Tap::main), codes);
    REQUIRE_THAT(half.high, WithinAbs(0.5 * synthetic::unit_volts, 1e-6));
    const auto smallest = link.bit_edges(one_cell(11, truce::Tap::post, true), codes);
    REQUIRE_THAT(smallest.low, WithinAbs(synthetic::unit_volts / 32, 1e-6));

    // An off cell carries nothing
    const auto none = link.bit_edges(truce::Taps{}, codes);
    REQUIRE(none.high == 0.0);
    REQUIRE(none.low == 0.0);
}

TEST_CASE("the far end of the long route is attenuated and late")
{
    const Link link(synthetic::blocks(), truce::read_route(std::string(TRUCE_SOURCE_DIR) + "/channel/long.toml"));
    const double loss = -20 * std::log10(std::abs(link.transfer(1.5e9) / link.transfer(1e6)));
    std::cout << "long route: pad to far end " << loss << " dB down at 1.5 GHz against 1 MHz" << std::endl;
    INFO("pad to far end at 1.5 GHz: " << loss << " dB below 1 MHz, route delay " << link.route_delay() * 1e9 << " ns");
    REQUIRE(loss > 8.0);
    REQUIRE(loss < 16.0);
    const auto wave = link.far_end(step_bits(4, 40), one_cell(0, truce::Tap::main), edge_codes(), 5e-12);
    REQUIRE(crossing(wave, 0.0) > 4 * unit_interval + link.route_delay());
}

TEST_CASE("the DC gain follows the Norton current into the differential route")
{
    // Each side of the pair carries the route's series resistance, so the pair carries twice it
    const auto route = truce::read_route(std::string(TRUCE_SOURCE_DIR) + "/channel/long.toml");
    double series = 0.0;
    for (const auto& trace : route.traces)
        series += 2.0 * trace.dc_resistance * trace.length;
    const double route_conductance = 1.0 / (series + truce::model::far_end_ohms);
    const double route_gain = truce::model::far_end_ohms / (series + truce::model::far_end_ohms);

    for (double array_ohms : {100.0, 200.0}) {
        auto figures = synthetic::blocks();
        for (auto& z : figures.array_impedance)
            z = array_ohms;
        const Link link(figures, route);
        const double expected = (1.0 / array_ohms + 1.0 / figures.load_ohms) /
                                (1.0 / array_ohms + route_conductance) * route_gain;
        INFO("array of " << array_ohms << " ohm");
        REQUIRE_THAT(link.transfer(0.0).real(), WithinAbs(expected, 1e-9));
        REQUIRE_THAT(link.transfer(0.0).imag(), WithinAbs(0.0, 1e-12));
    }
}

TEST_CASE("missing or garbled block figures throw")
{
    const truce::Route route = synthetic::matched_line(line_delay);
    auto garbled = [&](auto change) {
        auto figures = synthetic::blocks();
        change(figures);
        return figures;
    };
    REQUIRE_THROWS_AS(Link(garbled([](auto& b) { b.edge.rise.clear(); }), route), std::invalid_argument);
    REQUIRE_THROWS_AS(Link(garbled([](auto& b) { b.edge.fall_after_rise.pop_back(); }), route), std::invalid_argument);
    REQUIRE_THROWS_AS(Link(garbled([](auto& b) { b.edge.step = 0.0; }), route), std::invalid_argument);
    REQUIRE_THROWS_AS(Link(garbled([](auto& b) { std::swap(b.edge.rise, b.edge.fall); }), route),
                      std::invalid_argument);
    REQUIRE_THROWS_AS(Link(garbled([](auto& b) { std::swap(b.edge.rise_after_fall, b.edge.fall_after_rise); }), route),
                      std::invalid_argument);
    REQUIRE_THROWS_AS(Link(garbled([](auto& b) { b.edge.rise_after_fall[10] = NAN; }), route), std::invalid_argument);
    REQUIRE_THROWS_AS(Link(garbled([](auto& b) { b.fine_current[2] = 0.0; }), route), std::invalid_argument);
    REQUIRE_THROWS_AS(Link(garbled([](auto& b) { std::swap(b.frequency[3], b.frequency[4]); }), route),
                      std::invalid_argument);
    REQUIRE_THROWS_AS(Link(garbled([](auto& b) { b.array_impedance.pop_back(); }), route), std::invalid_argument);
    REQUIRE_THROWS_AS(Link(garbled([](auto& b) {
                          while (b.frequency.back() > 5e9) {
                              b.frequency.pop_back();
                              b.array_impedance.pop_back();
                          }
                      }),
                           route),
                      std::invalid_argument);
    REQUIRE_THROWS_AS(Link(garbled([](auto& b) { b.unit_current[4][b.edge_code] = 0.0; }), route),
                      std::invalid_argument);
    REQUIRE_THROWS_AS(Link(garbled([](auto& b) { b.edge_code = 11; }), route), std::invalid_argument);
    REQUIRE_THROWS_AS(Link(synthetic::blocks(), truce::Route{}), std::invalid_argument);

    const Link link(synthetic::blocks(), route);
    const auto taps = one_cell(0, truce::Tap::main);
    REQUIRE_THROWS_AS(link.far_end({0, 1, 0}, taps, edge_codes(), 0.0), std::invalid_argument);
    REQUIRE_THROWS_AS(link.far_end({0, 2, 0}, taps, edge_codes(), 1e-12), std::invalid_argument);
    REQUIRE_THROWS_AS(link.far_end({}, taps, edge_codes(), 1e-12), std::invalid_argument);
    truce::TrimCodes bad = edge_codes();
    bad[6] = 11;
    REQUIRE_THROWS_AS(link.far_end({0, 1, 0}, taps, bad, 1e-12), std::invalid_argument);
}
