// Trim loop over many dice
#pragma once

#include <array>
#include <cstdint>
#include <filesystem>
#include <iosfwd>
#include <random>
#include <string>
#include <vector>

#include "settings.hpp"

namespace truce::trim {

// Spread of one corner's samples. A step is one trim leg. Positions are where a unit's sense
// voltage meets the reference's, in codes.
struct CornerStatistics {
    std::string corner;
    int samples = 0;
    double step_mv = 0.0;                // one leg at the sense resistor, mean of every unit
    double common_mean_steps = 0.0;      // mean position of a sample's seven units, less the reset code
    double common_sigma_steps = 0.0;
    double offset_mean_mv = 0.0;         // comparator threshold on the reference less the sense voltage
    double offset_sigma_mv = 0.0;
    std::array<double, 2> offset_leg_mean_steps{};   // the reference cell's 10 and 20 uA legs
    std::array<double, 2> offset_leg_sigma_steps{};
};

struct LoopStatistics {
    int samples = 0;
    double unit_sigma_steps = 0.0;       // a unit's position against the mean of its sample's seven
    double leg_sigma = 0.0;              // a unit's step against the mean step of its seven, relative
    std::vector<CornerStatistics> corners;
};

// From a folder of trim bench runs, one folder a sample, each with its command.log and decisions.csv
LoopStatistics derive_statistics(const std::filesystem::path& runs);

// "key value" lines, after a first line that names the run
void write_statistics(std::ostream& out, const LoopStatistics& statistics, const std::string& source);
LoopStatistics read_statistics(const std::filesystem::path& file);

constexpr double reference_amps = 2e-3;
constexpr double leg_amps = 40e-6;

// Box-Muller on mt19937_64, whose output the standard fixes
class Gauss {
public:
    explicit Gauss(std::uint64_t seed) : random_(seed) {}
    double operator()();

private:
    std::mt19937_64 random_;
};

// One die: each unit meets the reference at its position, in codes, and gains its own leg a code
struct Die {
    std::size_t corner = 0;
    std::array<double, unit_count> position{};
    std::array<double, unit_count> leg{};
    std::array<double, 2> offset_leg{};  // reference cell's offset legs, A
    double ohms = 0.0;                   // sense and reference resistors, so a leg gives the corner's step
    double threshold_mv = 0.0;           // cmp_out is 1 above this reference less sense voltage

    double current(int unit, int code) const { return reference_amps + (code - position[unit]) * leg[unit]; }

    // Reference current with the offset legs that ref_offset turns on
    double reference(unsigned ref_offset) const;
};

// Die index of a run, at corner index modulo the corner count, drawn from the seed plus index
Die draw_die(const LoopStatistics& statistics, std::size_t index, std::uint64_t seed);

// Share of the values above the limit, in %
double share_over_pct(const std::vector<double>& values, double limit);

// Nearest-rank percentile, share in % from 0 to 100
double percentile(const std::vector<double>& values, double share);

}  // namespace truce::trim
