// Stream check inside the lane
#include "streams.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace truce {

namespace {

constexpr double pi = 3.14159265358979323846;

enum class Direction { rising, falling, both };

std::vector<double> crossings(const Waveform& wave, double level, Direction direction)
{
    const auto& time = wave.time;
    const auto& value = wave.value;
    if (time.size() < 2 || value.size() != time.size())
        throw std::runtime_error("waveform has fewer than two points or a value count unlike its time count");

    std::vector<double> found;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (!std::isfinite(value[i]))
            throw std::runtime_error("waveform holds a value that is not a number");
        bool up = value[i - 1] < level && value[i] >= level;
        bool down = value[i - 1] >= level && value[i] < level;
        if ((up && direction == Direction::falling) || (down && direction == Direction::rising) || (!up && !down))
            continue;
        double weight = (level - value[i - 1]) / (value[i] - value[i - 1]);
        found.push_back(time[i - 1] + weight * (time[i] - time[i - 1]));
    }
    return found;
}

std::vector<double> after(const std::vector<double>& times, double start)
{
    std::vector<double> kept;
    for (double t : times)
        if (t >= start)
            kept.push_back(t);
    return kept;
}

// Windows [start, end] in which a mux input may move, each start followed by the first end after it
struct Window {
    double start, end;
};

std::vector<Window> windows(const std::vector<double>& starts, const std::vector<double>& ends)
{
    std::vector<Window> result;
    for (double start : starts) {
        auto end = std::upper_bound(ends.begin(), ends.end(), start);
        if (end != ends.end())
            result.push_back({start, *end});
    }
    return result;
}

struct Slack {
    double setup = std::numeric_limits<double>::infinity();
    double hold = std::numeric_limits<double>::infinity();
    std::size_t crossings = 0;

    void take(double setup_time, double hold_time)
    {
        setup = std::min(setup, setup_time);
        hold = std::min(hold, hold_time);
        ++crossings;
    }
};

// Setup to the next capturing edge and hold from the one before
void bank_slack(const std::vector<double>& data, const std::vector<double>& edges, Slack& slack)
{
    for (double t : data) {
        auto next = std::upper_bound(edges.begin(), edges.end(), t);
        if (next == edges.begin() || next == edges.end())
            continue;
        slack.take(*next - t, t - *(next - 1));
    }
}

// Setup to the end and hold from the start of the window whose centre lies nearest
// Crossings beyond the first or last window are left out, because the run ends with no window after them.
void window_slack(const std::vector<double>& data, const std::vector<Window>& open, Slack& slack)
{
    if (open.empty())
        return;
    for (double t : data) {
        if (t < open.front().start || t > open.back().end)
            continue;
        const Window* nearest = &open.front();
        for (const auto& window : open)
            if (std::fabs(t - 0.5 * (window.start + window.end)) < std::fabs(t - 0.5 * (nearest->start + nearest->end)))
                nearest = &window;
        slack.take(nearest->end - t, t - nearest->start);
    }
}

// Circular mean of the crossing offsets from the anchor, in [0, ui)
double stream_delay(const std::vector<double>& edges, double anchor, double ui)
{
    if (edges.empty())
        throw std::runtime_error("a stream never crosses half the supply after the lane settles");
    double x = 0.0, y = 0.0;
    for (double t : edges) {
        double angle = 2.0 * pi * (t - anchor) / ui;
        x += std::cos(angle);
        y += std::sin(angle);
    }
    double delay = std::atan2(y, x) / (2.0 * pi) * ui;
    return delay < 0.0 ? delay + ui : delay;
}

}  // namespace

StreamNodes lane_stream_nodes()
{
    StreamNodes nodes;
    nodes.clock = "v(xlane.ck_b)";
    nodes.ckpar = "v(ckpar)";
    nodes.even = "v(xlane.e)";
    nodes.odd = "v(xlane.o)";
    nodes.low_inputs = {"v(xlane.xffe.em)", "v(xlane.xffe.ol)", "v(xlane.xffe.el)", "v(xlane.xffe.ohl)"};
    nodes.high_inputs = {"v(xlane.xffe.os)", "v(xlane.xffe.es)", "v(xlane.xffe.oh)", "v(xlane.xffe.elh)"};
    nodes.streams = {"v(xlane.spre)", "v(xlane.smain)", "v(xlane.spost)", "v(xlane.spost2)"};
    nodes.complements = {"v(xlane.spreb)", "v(xlane.smainb)", "v(xlane.spostb)", "v(xlane.spost2b)"};
    return nodes;
}

std::string save_list(const StreamNodes& nodes)
{
    std::string list = nodes.clock + ' ' + nodes.even + ' ' + nodes.odd;
    for (const auto* group : {&nodes.low_inputs, &nodes.high_inputs, &nodes.streams, &nodes.complements})
        for (const auto& name : *group)
            list += ' ' + name;
    return list;
}

StreamWaves read_stream_waves(const RawPlot& plot, const StreamNodes& nodes)
{
    if (plot.columns.empty())
        throw std::runtime_error("the raw file holds no vectors");
    auto wave = [&](const std::string& name) { return Waveform{plot.columns[0], plot.vector(name)}; };

    StreamWaves waves;
    waves.clock = wave(nodes.clock);
    waves.ckpar = wave(nodes.ckpar);
    waves.even = wave(nodes.even);
    waves.odd = wave(nodes.odd);
    for (std::size_t s = 0; s < stream_count; ++s) {
        waves.low_inputs[s] = wave(nodes.low_inputs[s]);
        waves.high_inputs[s] = wave(nodes.high_inputs[s]);
        waves.streams[s] = wave(nodes.streams[s]);
        waves.complements[s] = wave(nodes.complements[s]);
    }
    return waves;
}

StreamResult measure_streams(const StreamWaves& waves, const std::vector<int>& sent, const StreamSetup& setup)
{
    const double level = setup.threshold;
    const double ui = setup.unit_interval;
    if (!(ui > 0.0) || !(level > 0.0) || !(setup.compare_end > setup.compare_start))
        throw std::invalid_argument("stream check needs a positive UI and threshold and a compare window");
    StreamResult result;

    // Bank clock edges
    auto rises = crossings(waves.clock, level, Direction::rising);
    auto falls = crossings(waves.clock, level, Direction::falling);
    if (rises.size() < 2 || falls.size() < 2)
        throw std::runtime_error("the bank clock does not run");

    // Anchor on the ckpar edge that takes word 0
    auto ckpar = crossings(waves.ckpar, level, Direction::rising);
    auto take = std::upper_bound(ckpar.begin(), ckpar.end(), setup.first_launch);
    if (take == ckpar.end())
        throw std::runtime_error("ckpar never rises after word 0 is launched");
    auto edge = std::upper_bound(rises.begin(), rises.end(), *take);
    if (edge == rises.begin())
        throw std::runtime_error("no bank clock edge comes before ckpar rises");
    result.anchor = *(edge - 1);

    // Tree to bank
    Slack bank;
    for (const Waveform* data : {&waves.even, &waves.odd})
        bank_slack(after(crossings(*data, level, Direction::both), setup.settled), rises, bank);
    if (bank.crossings == 0)
        throw std::runtime_error("e and o never cross half the supply after the lane settles");
    result.setup_bank = bank.setup;
    result.hold_bank = bank.hold;

    // Bank to muxes
    Slack mux;
    auto low = windows(falls, rises);
    auto high = windows(rises, falls);
    for (std::size_t s = 0; s < stream_count; ++s) {
        Slack input;
        window_slack(after(crossings(waves.low_inputs[s], level, Direction::both), setup.settled), low, input);
        window_slack(after(crossings(waves.high_inputs[s], level, Direction::both), setup.settled), high, input);
        if (input.crossings == 0)
            throw std::runtime_error("a latch output at the final muxes never crosses half the supply");
        mux.take(input.setup, input.hold);
    }
    result.setup_mux = mux.setup;
    result.hold_mux = mux.hold;

    // Stream delays after the bank clock edge
    for (std::size_t s = 0; s < stream_count; ++s)
        result.delay[s] =
            stream_delay(after(crossings(waves.streams[s], level, Direction::both), setup.settled), result.anchor, ui);

    // Compare each stream with the sent bits shifted by its lag, over the whole window
    auto when = [&](std::size_t s, std::size_t n) {
        return result.anchor + (main_latency_ui + stream_lag_ui[s] + static_cast<double>(n) + 0.5) * ui +
               result.delay[s];
    };
    result.bits = std::numeric_limits<std::size_t>::max();
    for (std::size_t s = 0; s < stream_count; ++s) {
        std::size_t compared = 0;
        for (std::size_t n = 0; n + 1 < sent.size(); ++n) {
            const double t = when(s, n);
            if (t < setup.compare_start)
                continue;
            if (t > setup.compare_end)
                break;
            int bit = sample(waves.streams[s], t) > level;
            int complement = sample(waves.complements[s], t) > level;
            if (bit != sent[n] || complement == sent[n])
                ++result.errors[s];
            if (stream_lag_ui[s] == 0 && bit != sent[n + 1])
                ++result.main_errors_shifted;
            ++compared;
        }
        result.bits = std::min(result.bits, compared);
    }
    if (result.bits == 0)
        throw std::runtime_error("no sent bit falls inside the stream compare window");
    return result;
}

}  // namespace truce
