// Eye, error count and energy
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <random>
#include <sstream>
#include <stdexcept>
#include <vector>

#include "eye.hpp"
#include "prbs.hpp"

using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

constexpr double ui = 1.0 / 3e9;
constexpr long latency = 40;

struct Shape {
    double amplitude = 0.2;   // volts a side
    double post = 0.0;        // volts from the previous bit
    double ramp = 0.4;        // UI from one level to the next
    double odd_delay = 0.0;   // UI by which odd UIs start their ramp late
    std::vector<double> level_override;
};

// Piecewise-linear NRZ with every breakpoint on the time axis, bit m in UI m
truce::Waveform nrz(const std::vector<int>& bits, const Shape& shape)
{
    std::vector<double> levels(bits.size());
    for (std::size_t m = 0; m < bits.size(); ++m) {
        double now = bits[m] ? 1.0 : -1.0;
        double before = m > 0 ? (bits[m - 1] ? 1.0 : -1.0) : -1.0;
        levels[m] = shape.amplitude * now + shape.post * before;
        if (m < shape.level_override.size() && shape.level_override[m] != 0.0)
            levels[m] = shape.level_override[m];
    }

    truce::Waveform wave;
    double previous = -shape.amplitude;
    for (std::size_t m = 0; m < bits.size(); ++m) {
        double start = static_cast<double>(m) * ui;
        double delay = (m % 2) ? shape.odd_delay : 0.0;
        wave.time.push_back(start);
        wave.value.push_back(previous);
        if (delay > 0.0) {
            wave.time.push_back(start + delay * ui);
            wave.value.push_back(previous);
        }
        wave.time.push_back(start + (delay + shape.ramp) * ui);
        wave.value.push_back(levels[m]);
        previous = levels[m];
    }
    return wave;
}

truce::EyeSetup setup_for(std::size_t bits)
{
    truce::EyeSetup setup;
    setup.unit_interval = ui;
    setup.start = static_cast<double>(latency) * ui;
    setup.bits = bits;
    return setup;
}

}  // namespace

TEST_CASE("eye of a known signal with post-cursor ISI")
{
    auto sent = truce::prbs7(400);
    Shape shape;
    shape.post = 0.05;
    auto result = truce::measure_eye(nrz(sent, shape), sent, setup_for(300));

    // Settled eye 2 * (200 - 50) mV, open from 0.25 UI to 1.2 UI
    CHECK(result.bits == 300);
    CHECK(result.errors == 0);
    CHECK(result.shift == latency);
    CHECK_THAT(result.height, WithinAbs(0.300, 1e-6));
    CHECK_THAT(result.width, WithinAbs(0.94, 1e-9));
    CHECK(result.best_offset >= 0.4 * ui - 1e-15);
    CHECK(result.best_offset <= 1.0 * ui + 1e-15);
    CHECK(result.aligned_fraction == 1.0);
}

TEST_CASE("late odd edges narrow the eye by their delay")
{
    auto sent = truce::prbs7(400);
    Shape shape;
    shape.ramp = 0.2;
    shape.odd_delay = 0.1;
    auto result = truce::measure_eye(nrz(sent, shape), sent, setup_for(300));

    // Crossings at 0.1 and 0.2 UI leave the eye open from 0.2 to 1.1 UI
    CHECK_THAT(result.height, WithinAbs(0.400, 1e-6));
    CHECK_THAT(result.width, WithinAbs(0.89, 1e-9));
    CHECK(result.best_offset >= 0.3 * ui - 1e-15);
    CHECK(result.best_offset <= 1.0 * ui + 1e-15);
}

TEST_CASE("latency is found wherever the stream starts")
{
    auto sent = truce::prbs7(500);
    Shape shape;
    shape.ramp = 0.2;
    for (std::size_t delay : {0, 3, 77, 126, 150}) {
        std::vector<int> received(sent.begin(), sent.end());
        received.insert(received.begin(), delay, 0);
        truce::EyeSetup setup = setup_for(300);
        setup.start = static_cast<double>(latency + delay) * ui;
        auto result = truce::measure_eye(nrz(received, shape), sent, setup);
        CHECK(result.errors == 0);
        CHECK(result.shift % truce::prbs7_period == latency % truce::prbs7_period);
    }
}

TEST_CASE("worst one and worst zero count in either order")
{
    auto sent = truce::prbs7(400);
    std::size_t one = 0, zero = 0, late_one = 0, late_zero = 0;
    for (std::size_t m = latency + 10; m < latency + 290; ++m) {
        if (sent[m] && !one)
            one = m;
        if (!sent[m] && !zero)
            zero = m;
        if (sent[m])
            late_one = m;
        else
            late_zero = m;
    }
    REQUIRE(one < late_zero);
    REQUIRE(zero < late_one);

    for (auto [low_one, high_zero] : {std::pair{one, late_zero}, std::pair{late_one, zero}}) {
        Shape shape;
        shape.ramp = 0.2;
        shape.level_override.assign(sent.size(), 0.0);
        shape.level_override[low_one] = 0.12;
        shape.level_override[high_zero] = -0.15;
        auto result = truce::measure_eye(nrz(sent, shape), sent, setup_for(300));
        CHECK(result.errors == 0);
        CHECK_THAT(result.height, WithinAbs(0.27, 1e-6));
    }
}

TEST_CASE("bits on the wrong side of 0 V are errors")
{
    // Move whole runs of three so that no phase escapes the fault
    auto sent = truce::prbs7(400);
    std::size_t ones = 0, zeros = 0;
    for (std::size_t m = latency + 20; m < latency + 280; ++m) {
        bool run = sent[m - 1] == sent[m] && sent[m] == sent[m + 1];
        if (run && sent[m] && !ones)
            ones = m;
        if (run && !sent[m] && !zeros)
            zeros = m;
    }
    REQUIRE(ones);
    REQUIRE(zeros);

    Shape shape;
    shape.ramp = 0.2;
    shape.level_override.assign(sent.size(), 0.0);
    for (std::size_t m = ones - 1; m <= ones + 1; ++m)
        shape.level_override[m] = -0.02;
    auto result = truce::measure_eye(nrz(sent, shape), sent, setup_for(300));
    CHECK(result.errors == 3);
    CHECK_THAT(result.height, WithinAbs(0.18, 1e-6));

    for (std::size_t m = zeros - 1; m <= zeros + 1; ++m)
        shape.level_override[m] = 0.03;
    result = truce::measure_eye(nrz(sent, shape), sent, setup_for(300));
    CHECK(result.errors == 6);
    CHECK_THAT(result.height, WithinAbs(-0.05, 1e-6));
    CHECK(result.width == 0.0);
}

TEST_CASE("an inverted stream does not align")
{
    auto sent = truce::prbs7(400);
    std::vector<int> inverted;
    for (int bit : sent)
        inverted.push_back(!bit);
    Shape shape;
    CHECK_THROWS_AS(truce::measure_eye(nrz(inverted, shape), sent, setup_for(300)), std::runtime_error);
}

TEST_CASE("a scrambled stream does not align")
{
    auto sent = truce::prbs7(400);
    std::mt19937 generator(7);
    std::vector<int> scrambled;
    for (std::size_t m = 0; m < sent.size(); ++m)
        scrambled.push_back(static_cast<int>(generator() & 1));
    Shape shape;
    CHECK_THROWS_AS(truce::measure_eye(nrz(scrambled, shape), sent, setup_for(300)), std::runtime_error);
}

TEST_CASE("a short or missing waveform fails")
{
    auto sent = truce::prbs7(400);
    Shape shape;
    auto wave = nrz(sent, shape);

    // Fewer simulated UIs than compared bits
    truce::EyeSetup setup = setup_for(300);
    setup.start = 200 * ui;
    CHECK_THROWS_AS(truce::measure_eye(wave, sent, setup), std::runtime_error);

    // Fewer sent bits than compared bits
    CHECK_THROWS_AS(truce::measure_eye(wave, std::vector<int>(sent.begin(), sent.begin() + 200), setup_for(300)),
                    std::runtime_error);

    truce::Waveform empty;
    CHECK_THROWS_AS(truce::measure_eye(empty, sent, setup_for(300)), std::runtime_error);

    truce::Waveform other = wave;
    other.time.pop_back();
    CHECK_THROWS(truce::difference(wave, other));
}

TEST_CASE("mean current over a partial window")
{
    truce::Waveform rising{{0.0, 1.0, 2.0, 3.0}, {0.0, 2.0, 2.0, 6.0}};
    truce::Waveform falling{{0.0, 1.0, 2.0, 3.0}, {6.0, 2.0, 2.0, 0.0}};
    CHECK_THAT(truce::mean_over(rising, 0.5, 2.75), WithinAbs(5.375 / 2.25, 1e-12));
    CHECK_THAT(truce::mean_over(falling, 0.5, 2.75), WithinAbs(4.4375 / 2.25, 1e-12));
    CHECK_THAT(truce::mean_over(rising, 1.25, 1.75), WithinAbs(2.0, 1e-12));
    CHECK_THROWS(truce::mean_over(rising, 2.0, 2.0));
    CHECK_THROWS(truce::mean_over(rising, 0.5, 3.5));
}

TEST_CASE("eye data folds each compared bit into 2 UI")
{
    auto sent = truce::prbs7(400);
    Shape shape;
    auto wave = nrz(sent, shape);
    auto setup = setup_for(300);
    auto result = truce::measure_eye(wave, sent, setup);

    std::ostringstream out;
    truce::write_eye_csv(out, wave, setup, result);
    std::istringstream lines(out.str());
    std::string line;
    std::size_t traces = 0, points = 0;
    while (std::getline(lines, line)) {
        if (line.empty())
            ++traces;
        else if (line[0] != '#')
            ++points;
    }
    CHECK(traces == 300);
    CHECK(points == 300 * 201);
}

TEST_CASE("model agreement in percent of the transistors")
{
    CHECK_THAT(truce::model_error_pct(0.110, 0.100), WithinRel(10.0, 1e-9));
    CHECK_THAT(truce::model_error_pct(0.100, 0.110), WithinRel(100.0 / 11.0, 1e-9));
    CHECK_THAT(truce::model_error_pct(0.050, 0.100), WithinRel(50.0, 1e-9));
    CHECK(truce::model_error_pct(0.100, 0.100) == 0.0);
    CHECK_THROWS_AS(truce::model_error_pct(0.100, 0.0), std::runtime_error);
    CHECK_THROWS_AS(truce::model_error_pct(0.100, -0.02), std::runtime_error);
    CHECK_THROWS_AS(truce::model_error_pct(NAN, 0.1), std::runtime_error);
}
