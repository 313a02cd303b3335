// Tap training
#include "link.hpp"

#include <algorithm>
#include <cstdlib>
#include <stdexcept>
#include <tuple>
#include <vector>

namespace truce::model {

namespace {

constexpr int window_phases = 8;       // each side of the ranked best phase
constexpr int rank_stride = 4;         // phases apart that a ranking tries
constexpr int finalists = 8;
constexpr std::size_t moves_judged = 2;   // settings of one cell judged on the statistical eye
constexpr int most_sweeps = 4;
constexpr double least_gain = 1e-5;    // V of eye that counts as a gain
constexpr double closed = -1.0;        // V, eye of a setting with no eye at all

const std::array<CellTap, 7> choices = {{{Tap::off, false},
                                         {Tap::pre, false},
                                         {Tap::pre, true},
                                         {Tap::main, false},
                                         {Tap::main, true},
                                         {Tap::post, false},
                                         {Tap::post, true}}};

class Judge {
public:
    Judge(const Link& link, const TrimCodes& codes, const Noise& noise) :
        link_(link), codes_(codes), noise_(noise)
    {
    }

    // A setting whose low frequencies come out inverted ranks last
    double rank(const Taps& taps) const
    {
        const BitEdges edges = link_.bit_edges(taps, codes_);
        if (!(edges.high > edges.low))
            return closed;
        return peak_distortion(edges, noise_.volts_rms, rank_stride).height;
    }

    // Statistical eye near the phase that ranks best
    double eye(const Taps& taps) const
    {
        const BitEdges edges = link_.bit_edges(taps, codes_);
        if (!(edges.high > edges.low))
            return closed;
        const int centre = peak_distortion(edges, noise_.volts_rms).phase;
        const int first = std::max(0, centre - window_phases);
        const int last = std::min(phases_per_ui - 1, centre + window_phases);
        return statistical_eye(edges, noise_, first, last).height_1e12;
    }

private:
    const Link& link_;
    const TrimCodes& codes_;
    const Noise& noise_;
};

// Units by signed count on each tap, over the usable units in order, the fine cells as given
Taps with_units(const Taps& base, const std::vector<int>& units, int pre, int main, int post)
{
    Taps taps = base;
    for (int cell = 0; cell < unit_count; ++cell)
        taps[cell] = {Tap::off, false};
    std::size_t next = 0;
    for (auto [tap, count] : {std::tuple{Tap::main, main}, std::tuple{Tap::pre, pre}, std::tuple{Tap::post, post}})
        for (int n = 0; n < std::abs(count); ++n)
            taps[units.at(next++)] = {tap, count < 0};
    return taps;
}

bool allowed(const TrainingSpace& space, int cell, const CellTap& choice)
{
    if (choice.tap == Tap::off)
        return true;
    return space.cells[cell] && (space.pre || choice.tap != Tap::pre);
}

}  // namespace

TrainingSpace short_route_space()
{
    TrainingSpace space;
    const Taps preset = short_preset();
    for (int cell = 0; cell < cell_count; ++cell)
        space.cells[cell] = preset[cell].tap != Tap::off;
    space.pre = false;
    return space;
}

Training train(const Link& link, const TrimCodes& codes, const Taps& start, const Noise& noise,
               const TrainingSpace& space)
{
    for (int cell = 0; cell < cell_count; ++cell)
        if (!allowed(space, cell, start[cell]))
            throw std::invalid_argument("the starting taps use a cell or tap outside the training space");

    const Judge judge(link, codes, noise);
    Training result;
    result.taps = start;
    result.eye_1e12 = judge.eye(start);
    result.trace.push_back({start, result.eye_1e12});

    auto accept = [&](const Taps& taps, double eye) {
        if (eye <= result.eye_1e12 + least_gain)
            return false;
        result.taps = taps;
        result.eye_1e12 = eye;
        result.trace.push_back({taps, eye});
        return true;
    };

    // Judge the settings that rank best on the statistical eye
    auto judge_leaders = [&](std::vector<std::pair<double, Taps>>& ranked) {
        const auto count = std::min<std::ptrdiff_t>(finalists, static_cast<std::ptrdiff_t>(ranked.size()));
        std::partial_sort(ranked.begin(), ranked.begin() + count, ranked.end(),
                          [](const auto& a, const auto& b) { return a.first > b.first; });
        for (std::ptrdiff_t n = 0; n < count; ++n)
            accept(ranked[static_cast<std::size_t>(n)].second, judge.eye(ranked[static_cast<std::size_t>(n)].second));
    };

    // Rank every split of the usable units over the taps by peak distortion
    std::vector<int> units;
    for (int cell = 0; cell < unit_count; ++cell)
        if (space.cells[cell])
            units.push_back(cell);
    const int unit_total = static_cast<int>(units.size());
    const int pre_most = space.pre ? unit_total : 0;
    std::vector<std::pair<double, Taps>> ranked;
    for (int main = 1; main <= unit_total; ++main)
        for (int pre = -std::min(pre_most, unit_total - main); pre <= std::min(pre_most, unit_total - main); ++pre)
            for (int post = -(unit_total - main - std::abs(pre)); post <= unit_total - main - std::abs(pre); ++post) {
                const Taps taps = with_units(start, units, pre, main, post);
                ranked.emplace_back(judge.rank(taps), taps);
            }
    judge_leaders(ranked);

    // Rank every spread of the fine cells over the taps, each tap keeping the sign of its units
    bool pre_sign = true;
    bool post_sign = true;
    for (int cell = 0; cell < unit_count; ++cell) {
        if (result.taps[cell].tap == Tap::pre)
            pre_sign = result.taps[cell].sign;
        if (result.taps[cell].tap == Tap::post)
            post_sign = result.taps[cell].sign;
    }
    const std::array<CellTap, 4> fine_choices = {
        {{Tap::off, false}, {Tap::pre, pre_sign}, {Tap::main, false}, {Tap::post, post_sign}}};
    ranked.clear();
    int spreads = 1;
    for (int cell = unit_count; cell < cell_count; ++cell)
        if (space.cells[cell])
            spreads *= static_cast<int>(fine_choices.size());
    for (int spread = 0; spread < spreads; ++spread) {
        Taps taps = result.taps;
        int rest = spread;
        bool usable = true;
        for (int cell = unit_count; cell < cell_count; ++cell) {
            if (!space.cells[cell])
                continue;
            taps[cell] = fine_choices[static_cast<std::size_t>(rest) % fine_choices.size()];
            rest /= static_cast<int>(fine_choices.size());
            usable = usable && allowed(space, cell, taps[cell]);
        }
        if (usable)
            ranked.emplace_back(judge.rank(taps), taps);
    }
    judge_leaders(ranked);

    // Move one cell at a time, fine cells first, while the eye grows
    for (int sweep = 0; sweep < most_sweeps; ++sweep) {
        bool moved = false;
        for (int cell = cell_count - 1; cell >= 0; --cell) {
            // Units on one setting are alike, so try only the first of each
            if (cell < unit_count) {
                bool seen = false;
                for (int other = 0; other < cell; ++other)
                    seen = seen || result.taps[other] == result.taps[cell];
                if (seen)
                    continue;
            }

            // Rank the other settings of the cell, then judge the leaders
            std::vector<std::pair<double, Taps>> moves;
            for (const CellTap& choice : choices) {
                if (choice == result.taps[cell] || !allowed(space, cell, choice))
                    continue;
                Taps taps = result.taps;
                taps[cell] = choice;
                moves.emplace_back(judge.rank(taps), taps);
            }
            std::sort(moves.begin(), moves.end(), [](const auto& a, const auto& b) { return a.first > b.first; });
            Taps best_move = result.taps;
            double best_move_eye = result.eye_1e12;
            for (std::size_t n = 0; n < std::min<std::size_t>(moves_judged, moves.size()); ++n) {
                const double eye = judge.eye(moves[n].second);
                if (eye > best_move_eye) {
                    best_move_eye = eye;
                    best_move = moves[n].second;
                }
            }
            moved = accept(best_move, best_move_eye) || moved;
        }
        if (!moved)
            break;
    }
    return result;
}

}  // namespace truce::model
