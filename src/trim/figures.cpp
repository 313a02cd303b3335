// Trim bench figures
#include "figures.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace truce::trim {

namespace {

void check_currents(const UnitCurrents& current, const char* what)
{
    for (double value : current)
        if (!std::isfinite(value) || !(value > 0.0))
            throw std::runtime_error(std::string(what) + " holds a current that is not a positive number");
}

double mean(const UnitCurrents& values)
{
    double sum = 0.0;
    for (double value : values)
        sum += value;
    return sum / static_cast<double>(values.size());
}

}  // namespace

double worst_weight_error_pct(const UnitCurrents& current)
{
    check_currents(current, "the unit weights");
    double average = mean(current);
    double worst = 0.0;
    for (double value : current)
        worst = std::max(worst, std::fabs(value - average));
    return 100.0 * worst / average;
}

int failed_units(const TrimCodes& codes)
{
    int failed = 0;
    for (int code : codes) {
        if (code < 0 || code >= code_count)
            throw std::runtime_error("trim code " + std::to_string(code) + " is outside 0 to 10");
        if (code == 0 || code == code_count - 1)
            ++failed;
    }
    return failed;
}

UnitCurrents trim_to_mission_pct(const UnitCurrents& mission, const UnitCurrents& trim)
{
    check_currents(mission, "the mission currents");
    check_currents(trim, "the trim currents");
    double average = mean(mission);
    UnitCurrents difference{};
    for (int unit = 0; unit < unit_count; ++unit)
        difference[unit] = 100.0 * (mission[unit] - trim[unit]) / average;
    return difference;
}

double spread(const UnitCurrents& values)
{
    for (double value : values)
        if (!std::isfinite(value))
            throw std::runtime_error("a spread over a value that is not a number");
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

double crossing_code(int code, double at_code, double at_bottom, double at_top)
{
    if (code < 0 || code >= code_count)
        throw std::runtime_error("trim code " + std::to_string(code) + " is outside 0 to 10");
    if (!std::isfinite(at_code) || !std::isfinite(at_bottom) || !std::isfinite(at_top))
        throw std::runtime_error("a sense reading that is not a number");
    double step = (at_top - at_bottom) / (code_count - 1);
    if (!(step > 0.0))
        throw std::runtime_error("the sense voltage does not fall as the code rises");
    return code - at_code / step;
}

double comparator_threshold(const std::vector<Decision>& decisions)
{
    double below = -INFINITY, above = INFINITY;
    for (const auto& decision : decisions) {
        if (!std::isfinite(decision.ref_less_sense))
            throw std::runtime_error("a decision at an input that is not a number");
        if (decision.out)
            above = std::min(above, decision.ref_less_sense);
        else
            below = std::max(below, decision.ref_less_sense);
    }
    if (!std::isfinite(below) || !std::isfinite(above))
        throw std::runtime_error("the comparator never answered both ways");
    return 0.5 * (below + above);
}

double sample_at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    if (time.size() != value.size() || time.empty())
        throw std::runtime_error("a waveform with " + std::to_string(time.size()) + " times and " +
                                 std::to_string(value.size()) + " values");
    for (std::size_t i = 1; i < time.size(); ++i)
        if (!(time[i] > time[i - 1]))
            throw std::runtime_error("waveform time does not increase");
    if (!(t >= time.front() && t <= time.back()))
        throw std::runtime_error("time " + std::to_string(t * 1e9) + " ns is outside the simulated span");
    auto after = std::lower_bound(time.begin(), time.end(), t);
    std::size_t i = static_cast<std::size_t>(after - time.begin());
    if (i == 0)
        return value.front();
    double weight = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + weight * (value[i] - value[i - 1]);
}

}  // namespace truce::trim
