// Trim loop over many dice
#include <sys/resource.h>

#include <algorithm>
#include <array>
#include <cstdint>
#include <cstdio>
#include <iostream>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vtruce_trim.h"
#include "figures.hpp"
#include "loop.hpp"
#include "settings.hpp"
#include "trim_rtl.hpp"
#include "verilated.h"

using namespace truce;
using namespace truce::trim;

namespace {

constexpr int bias_wait_cycles = 256;          // the sequencer's BIAS_WAIT
constexpr int loop_timeout_cycles = 16384;     // truce_trim's LOOP_TIMEOUT
constexpr int edge_limit = 20000;
constexpr double limit_pct = 1.5;              // the trim row's limit
constexpr int default_dice = 30000;
constexpr std::uint64_t mismatch_seed = 20261221;
constexpr std::uint64_t noise_seed = 20261222;

// No deck of the project prints trim_comp's input-referred noise (its netlist estimates 0.5 mV rms),
// so every decision takes the 1 mV rms that the design review's loop model used.
constexpr double noise_mv = 1.0;

void progress(const std::string& text) { std::cout << "truce_trim_loop: " << text << std::endl; }

double cpu_seconds()
{
    rusage usage{};
    getrusage(RUSAGE_SELF, &usage);
    return static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
           1e-6 * static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

struct LoopResult {
    TrimCodes search{}, placed{};
    std::uint8_t failed = 0;
    bool timeout = false;
    int edges = 0, decisions = 0;
};

// Verilated truce_trim at the trim bench's timing: the registers take a code one cycle after the
// loop writes it, settled stays low for the bias wait after the sensed set changes, and the
// comparator has answered by the edge after cmp_ck rises.
class Loop {
public:
    Loop()
    {
        context_.randReset(0);
        logic_ = std::make_unique<Vtruce_trim>(&context_, "truce_trim");
    }

    ~Loop() { logic_->final(); }

    LoopResult run(const Die& die, Gauss& noise)
    {
        reset(*logic_);
        TrimCodes codes{};
        codes.fill(reset_code);
        LoopResult result;
        bool pending = false, done = false, out = false, clocked = false, trim_on = false;
        int pending_unit = 0, pending_code = reset_code, wait = 0;
        unsigned enabled_seen = 0;

        while (!(logic_->done && !pending)) {
            if (result.edges >= edge_limit)
                throw std::runtime_error("the trim loop ran past " + std::to_string(edge_limit) + " ckpar edges");

            // One rising edge of ckpar
            unsigned enabled = (logic_->trim_en ? 0x80u : 0u) | logic_->sense;
            bool changed = enabled != enabled_seen;
            logic_->cmp_done = done;
            logic_->cmp_out = out;
            logic_->settled = !changed && wait == 0;
            logic_->start = result.edges >= 2;
            logic_->ckpar = 1;
            logic_->eval();
            logic_->ckpar = 0;
            logic_->eval();
            ++result.edges;

            // Registers take the code one cycle after the write
            if (pending)
                codes[pending_unit] = pending_code;
            pending = logic_->code_write;
            pending_unit = logic_->code_unit;
            pending_code = logic_->code_value;
            if (changed)
                wait = bias_wait_cycles - 1;
            else if (wait > 0)
                --wait;
            enabled_seen = enabled;

            // The search codes stand in the registers when trim_en falls, before the placed codes
            if (trim_on && !logic_->trim_en)
                result.search = codes;
            trim_on = logic_->trim_en;

            // The comparator decides on a rising cmp_ck and resets on a falling one
            if (logic_->cmp_ck && logic_->trim_en && !clocked) {
                int unit = sensed_unit();
                double volts_mv = (die.current(unit, codes[unit]) - die.reference(logic_->ref_offset)) * die.ohms * 1e3;
                out = volts_mv - die.threshold_mv + noise_mv * noise() > 0.0;
                done = true;
                clocked = true;
                ++result.decisions;
            } else if (!logic_->cmp_ck && clocked) {
                done = false;
                clocked = false;
            }
        }
        result.placed = codes;
        result.failed = logic_->failed;
        result.timeout = logic_->decision_timeout || logic_->loop_timeout;
        return result;
    }

private:
    VerilatedContext context_;
    std::unique_ptr<Vtruce_trim> logic_;

    int sensed_unit() const
    {
        for (int unit = 0; unit < unit_count; ++unit)
            if (logic_->sense == (1u << unit))
                return unit;
        throw std::runtime_error("the comparator was clocked without one unit under trim");
    }
};

UnitCurrents currents(const Die& die, const TrimCodes& codes)
{
    UnitCurrents current{};
    for (int unit = 0; unit < unit_count; ++unit)
        current[unit] = die.current(unit, codes[unit]);
    return current;
}


int monte_carlo(const LoopStatistics& statistics, std::size_t dice)
{
    char line[300];
    std::snprintf(line, sizeof line, "%zu dice over %zu corners, units %.4f step apart (sigma), %.1f mV rms of noise",
                  dice, statistics.corners.size(), statistics.unit_sigma_steps, noise_mv);
    progress(line);
    Loop loop;
    std::vector<double> untrimmed, searched, placed;
    std::vector<std::vector<double>> corner_searched(statistics.corners.size()),
        corner_placed(statistics.corners.size());
    int max_edges = 0, max_decisions = 0, failed_dice = 0;
    TrimCodes start{};
    start.fill(reset_code);

    for (std::size_t index = 0; index < dice; ++index) {
        Die die = draw_die(statistics, index, mismatch_seed);
        Gauss noise(noise_seed + index);
        LoopResult result = loop.run(die, noise);
        if (result.timeout)
            throw std::runtime_error("die " + std::to_string(index) + " timed out in the trim loop");
        for (int unit = 0; unit < unit_count; ++unit) {
            int step = result.placed[unit] - result.search[unit];
            if (result.placed[unit] > code_count - 1 || step < 0 || step > 1)
                throw std::runtime_error("die " + std::to_string(index) + ": unit " + std::to_string(unit) +
                                         " went from code " + std::to_string(result.search[unit]) + " to " +
                                         std::to_string(result.placed[unit]));
        }
        max_edges = std::max(max_edges, result.edges);
        max_decisions = std::max(max_decisions, result.decisions);
        failed_dice += result.failed != 0;

        untrimmed.push_back(worst_weight_error_pct(currents(die, start)));
        searched.push_back(worst_weight_error_pct(currents(die, result.search)));
        placed.push_back(worst_weight_error_pct(currents(die, result.placed)));
        corner_searched[die.corner].push_back(searched.back());
        corner_placed[die.corner].push_back(placed.back());
        if ((index + 1) % 5000 == 0) {
            std::snprintf(line, sizeof line, "%zu dice done, %.1f s of CPU", index + 1, cpu_seconds());
            progress(line);
        }
    }

    for (std::size_t corner = 0; corner < statistics.corners.size(); ++corner) {
        std::snprintf(line, sizeof line,
                      "%s: %zu dice, over %.1f %%: %.3f %% with the search's codes, %.3f %% placed; 99th "
                      "percentile %.3f %% and %.3f %%",
                      statistics.corners[corner].corner.c_str(), corner_placed[corner].size(), limit_pct,
                      share_over_pct(corner_searched[corner], limit_pct),
                      share_over_pct(corner_placed[corner], limit_pct), percentile(corner_searched[corner], 99.0),
                      percentile(corner_placed[corner], 99.0));
        progress(line);
    }
    if (max_edges > loop_timeout_cycles)
        throw std::runtime_error("a die took " + std::to_string(max_edges) + " ckpar edges, past the loop time-out");

    std::printf("dice = %zu\n", dice);
    std::printf("error_untrimmed_p99_pct = %.3f\n", percentile(untrimmed, 99.0));
    std::printf("share_over_search_pct = %.4f\n", share_over_pct(searched, limit_pct));
    std::printf("error_search_p99_pct = %.3f\n", percentile(searched, 99.0));
    std::printf("share_over_placed_pct = %.4f\n", share_over_pct(placed, limit_pct));
    std::printf("error_placed_p99_pct = %.3f\n", percentile(placed, 99.0));
    std::printf("failed_dice = %d\n", failed_dice);
    std::printf("loop_edges_max = %d\n", max_edges);
    std::printf("decisions_max = %d\n", max_decisions);
    std::printf("cpu_s = %.1f\n", cpu_seconds());
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    std::string statistics_file, derive_from, source;
    std::size_t dice = default_dice;
    try {
        for (int n = 1; n < argc; ++n) {
            std::string option = argv[n];
            if (n + 1 >= argc)
                throw std::invalid_argument(option + " needs a value");
            std::string value = argv[++n];
            if (option == "--statistics")
                statistics_file = value;
            else if (option == "--derive")
                derive_from = value;
            else if (option == "--source")
                source = value;
            else if (option == "--dice")
                dice = std::stoul(value);
            else
                throw std::invalid_argument("unknown option " + option +
                                            " (--statistics FILE [--dice N], or --derive DIR --source TEXT)");
        }

        // Write the statistics of a set of trim bench runs
        if (!derive_from.empty()) {
            if (source.empty())
                throw std::invalid_argument("--derive needs --source, the run it names");
            write_statistics(std::cout, derive_statistics(derive_from),
                             "written by truce_trim_loop --derive from " + source);
            return 0;
        }

        if (statistics_file.empty())
            throw std::invalid_argument("give --statistics FILE or --derive DIR");
        if (dice == 0)
            throw std::invalid_argument("--dice must be at least 1");
        progress("reading " + statistics_file);
        return monte_carlo(read_statistics(statistics_file), dice);
    } catch (const std::exception& error) {
        std::cerr << "truce_trim_loop: " << error.what() << std::endl;
        return 1;
    }
}
