// Trim bench figures
#pragma once

#include <array>
#include <string>
#include <vector>

#include "settings.hpp"

namespace truce::trim {

using UnitCurrents = std::array<double, unit_count>;

// Worst |I - mean| of the seven units, in % of their mean
double worst_weight_error_pct(const UnitCurrents& current);

// Units whose code ended at 0 or 10
int failed_units(const TrimCodes& codes);

// Mission less trim current of each unit, in % of the mean mission current
UnitCurrents trim_to_mission_pct(const UnitCurrents& mission, const UnitCurrents& trim);

// Largest less smallest entry
double spread(const UnitCurrents& values);

// Linear interpolation of an accepted-point waveform at time t
double sample_at(const std::vector<double>& time, const std::vector<double>& value, double t);

}  // namespace truce::trim
