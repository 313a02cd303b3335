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

// Settings a cell may take, post2 last so that the three-tap search is unchanged by it
const std::array<CellTap, 9> choices = {{{Tap::off, false},
                                         {Tap::pre, false},
                                         {Tap::pre, true},
                                         {Tap::main, false},
                                         {Tap::main, true},
                                         {Tap::post, false},
                                         {Tap::post, true},
                                         {Tap::post2, false},
                                         {Tap::post2, true}}};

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

// Signed unit counts on each tap
struct Split {
    int pre = 0;
    int main = 0;
    int post = 0;
    int post2 = 0;
};

// Units by signed count on each tap, over the usable units in order, the fine cells as given
Taps with_units(const Taps& base, const std::vector<int>& units, const Split& split)
{
    Taps taps = base;
    for (int cell = 0; cell < unit_count; ++cell)
        taps[cell] = {Tap::off, false};
    std::size_t next = 0;
    for (auto [tap, count] : {std::tuple{Tap::main, split.main}, std::tuple{Tap::pre, split.pre},
                              std::tuple{Tap::post, split.post}, std::tuple{Tap::post2, split.post2}})
        for (int n = 0; n < std::abs(count); ++n)
            taps[units.at(next++)] = {tap, count < 0};
    return taps;
}

bool allowed(const TrainingSpace& space, int cell, const CellTap& choice)
{
    if (choice.tap == Tap::off)
        return true;
    return space.cells[cell] && (space.pre || choice.tap != Tap::pre) && (space.post2 || choice.tap != Tap::post2);
}

bool uses_post2(const Taps& taps)
{
    return std::any_of(taps.begin(), taps.end(), [](const CellTap& setting) { return setting.tap == Tap::post2; });
}

// Sign of the units on a tap, negative where the tap has none
bool tap_sign(const Taps& taps, Tap tap)
{
    for (int cell = 0; cell < unit_count; ++cell)
        if (taps[cell].tap == tap)
            return taps[cell].sign;
    return true;
}

// One pass of the three stages from the result so far. With post2 set, the pass considers only
// settings that put a cell on post2, so it keeps the three-tap result unless post2 raises the eye.
void search(const Judge& judge, const TrainingSpace& space, bool post2, Training& result)
{
    auto accept = [&](const Taps& taps, double eye) {
        if (eye <= result.eye_1e12 + least_gain)
            return false;
        result.taps = taps;
        result.eye_1e12 = eye;
        result.trace.push_back({taps, eye});
        return true;
    };
    auto candidate = [&](const Taps& taps) { return !post2 || uses_post2(taps); };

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
    const int post2_most = post2 ? unit_total : 0;
    const Taps base = result.taps;
    std::vector<std::pair<double, Taps>> ranked;
    for (int main = 1; main <= unit_total; ++main)
        for (int pre = -std::min(pre_most, unit_total - main); pre <= std::min(pre_most, unit_total - main); ++pre) {
            const int left = unit_total - main - std::abs(pre);
            for (int late = -std::min(post2_most, left); late <= std::min(post2_most, left); ++late)
                for (int post = -(left - std::abs(late)); post <= left - std::abs(late); ++post) {
                    const Taps taps = with_units(base, units, {pre, main, post, late});
                    if (candidate(taps))
                        ranked.emplace_back(judge.rank(taps), taps);
                }
        }
    judge_leaders(ranked);

    // Rank every spread of the fine cells over the taps, each tap keeping the sign of its units. The
    // post2 pass spreads each fine cell only over its own setting, main, post and post2, because all
    // five settings would cost about twice the whole three-tap search.
    const CellTap early = {Tap::pre, tap_sign(result.taps, Tap::pre)};
    const CellTap main = {Tap::main, false};
    const CellTap post = {Tap::post, tap_sign(result.taps, Tap::post)};
    const CellTap late = {Tap::post2, tap_sign(result.taps, Tap::post2)};
    std::array<std::vector<CellTap>, fine_count> fine_choices;
    for (int fine = 0; fine < fine_count; ++fine) {
        auto& options = fine_choices[static_cast<std::size_t>(fine)];
        if (!post2) {
            options = {{Tap::off, false}, early, main, post};
            continue;
        }
        for (const CellTap& choice : {result.taps[unit_count + fine], main, post, late})
            if (std::find(options.begin(), options.end(), choice) == options.end())
                options.push_back(choice);
    }
    ranked.clear();
    int spreads = 1;
    for (int fine = 0; fine < fine_count; ++fine)
        if (space.cells[unit_count + fine])
            spreads *= static_cast<int>(fine_choices[static_cast<std::size_t>(fine)].size());
    for (int spread = 0; spread < spreads; ++spread) {
        Taps taps = result.taps;
        int rest = spread;
        bool usable = true;
        for (int fine = 0; fine < fine_count; ++fine) {
            const int cell = unit_count + fine;
            if (!space.cells[cell])
                continue;
            const auto& options = fine_choices[static_cast<std::size_t>(fine)];
            const auto count = static_cast<int>(options.size());
            taps[cell] = options[static_cast<std::size_t>(rest % count)];
            rest /= count;
            usable = usable && allowed(space, cell, taps[cell]);
        }
        if (usable && candidate(taps))
            ranked.emplace_back(judge.rank(taps), taps);
    }
    judge_leaders(ranked);

    // Move one cell at a time, fine cells first, while the eye grows
    const std::size_t choices_used = post2 ? choices.size() : choices.size() - 2;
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
            for (std::size_t c = 0; c < choices_used; ++c) {
                const CellTap& choice = choices[c];
                if (choice == result.taps[cell] || !allowed(space, cell, choice))
                    continue;
                Taps taps = result.taps;
                taps[cell] = choice;
                if (candidate(taps))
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
}

}  // namespace

TrainingSpace short_route_space()
{
    TrainingSpace space;
    const Taps preset = short_preset();
    for (int cell = 0; cell < cell_count; ++cell)
        space.cells[cell] = preset[cell].tap != Tap::off;
    space.pre = false;
    space.post2 = false;
    return space;
}

Training train(const Link& link, const TrimCodes& codes, const Taps& start, const Noise& noise,
               const TrainingSpace& space)
{
    for (int cell = 0; cell < cell_count; ++cell)
        if (!allowed(space, cell, start[cell]))
            throw std::invalid_argument("the starting taps use a cell or tap outside the training space");
    if (uses_post2(start))
        throw std::invalid_argument("training starts from taps without post2, to compare three taps with four");

    const Judge judge(link, codes, noise);
    Training result;
    result.taps = start;
    result.eye_1e12 = judge.eye(start);
    result.trace.push_back({start, result.eye_1e12});

    // Search pre, main and post first
    TrainingSpace three = space;
    three.post2 = false;
    search(judge, three, false, result);
    result.three_tap = {result.taps, result.eye_1e12};

    // Then settings with post2, from the three-tap result
    if (space.post2)
        search(judge, space, true, result);
    return result;
}

}  // namespace truce::model
