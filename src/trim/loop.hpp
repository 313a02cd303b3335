// Trim loop over many dice
#pragma once

#include <filesystem>
#include <iosfwd>
#include <string>
#include <vector>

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
};

struct LoopStatistics {
    int samples = 0;
    double unit_sigma_steps = 0.0;       // a unit's position against the mean of its sample's seven
    double leg_sigma = 0.0;              // a unit's step against the mean step of its seven, relative
    std::vector<CornerStatistics> corners;
};

// From a folder of trim bench runs, one folder a sample, each with its command.log and decisions.csv.
// tests/cases/trim_loop/ci_11fe186.txt holds those of the trim bench's 24 samples in the CI run of
// commit 11fe186.
LoopStatistics derive_statistics(const std::filesystem::path& runs);

// "key value" lines, after a first line that names the run
void write_statistics(std::ostream& out, const LoopStatistics& statistics, const std::string& source);
LoopStatistics read_statistics(const std::filesystem::path& file);

// Share of the values above the limit, in %
double share_over_pct(const std::vector<double>& values, double limit);

// Nearest-rank percentile, share in % from 0 to 100
double percentile(const std::vector<double>& values, double share);

}  // namespace truce::trim
