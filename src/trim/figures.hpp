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

// Code at which a unit's sense voltage meets the reference's, from its reference less sense voltage
// at its final code and at codes 0 and 10, in steps
double crossing_code(int code, double at_code, double at_bottom, double at_top);

// One comparator decision: reference less sense voltage at cmp_ck and the answer
struct Decision {
    double ref_less_sense = 0.0;
    bool out = false;
};

// Comparator threshold midway between the highest input answered 0 and the lowest answered 1
double comparator_threshold(const std::vector<Decision>& decisions);

// Linear interpolation of an accepted-point waveform at time t
double sample_at(const std::vector<double>& time, const std::vector<double>& value, double t);

}  // namespace truce::trim
