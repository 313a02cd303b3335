// Trim loop over many dice
#include "loop.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <ostream>
#include <sstream>
#include <stdexcept>

#include "settings.hpp"

namespace truce::trim {

namespace {

const std::string decisions_header = "edge,unit,code,ref_less_sns_mv,cmp_out";

struct Row {
    int unit = 0;
    int code = 0;
    double volts = 0.0;                  // reference less sense voltage, mV
    bool out = false;
};

struct Sample {
    std::string corner;
    std::array<double, unit_count> position{};
    std::array<double, unit_count> step{};
    double threshold_mv = 0.0;
    std::array<double, 2> offset_leg_steps{};
};

std::vector<std::string> split(const std::string& line, char separator)
{
    std::vector<std::string> fields;
    std::stringstream stream(line);
    std::string field;
    while (std::getline(stream, field, separator))
        fields.push_back(field);
    return fields;
}

double number(const std::string& text, const std::string& where)
{
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (text.empty() || used != text.size() || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + text + "' is not a number");
    return value;
}

int whole(const std::string& text, int low, int high, const std::string& where)
{
    double value = number(text, where);
    if (value != std::floor(value) || value < low || value > high)
        throw std::runtime_error(where + ": '" + text + "' is not a whole number from " + std::to_string(low) +
                                 " to " + std::to_string(high));
    return static_cast<int>(value);
}

std::vector<Row> read_decisions(const std::filesystem::path& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path.string());
    std::string line;
    if (!std::getline(file, line) || line != decisions_header)
        throw std::runtime_error(path.string() + " does not start with " + decisions_header);
    std::vector<Row> rows;
    int number_of_line = 1;
    while (std::getline(file, line)) {
        ++number_of_line;
        std::string where = path.string() + " line " + std::to_string(number_of_line);
        std::vector<std::string> fields = split(line, ',');
        if (fields.size() != 5)
            throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, not 5");
        Row row;
        row.unit = whole(fields[1], 0, unit_count - 1, where);
        row.code = whole(fields[2], 0, code_count - 1, where);
        row.volts = number(fields[3], where);
        row.out = whole(fields[4], 0, 1, where) == 1;
        rows.push_back(row);
    }
    if (rows.empty())
        throw std::runtime_error(path.string() + " holds no decisions");
    return rows;
}

std::string read_corner(const std::filesystem::path& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path.string());
    const std::string mark = "truce_trim: corner ";
    std::string line;
    while (std::getline(file, line))
        if (line.rfind(mark, 0) == 0) {
            std::string corner = line.substr(mark.size(), line.find(',') - mark.size());
            if (corner.empty() || line.find(',') == std::string::npos)
                break;
            return corner;
        }
    throw std::runtime_error(path.string() + " names no corner");
}

// A figure that the log prints as "name = value", exactly once
double read_figure(const std::filesystem::path& path, const std::string& name)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path.string());
    const std::string mark = name + " = ";
    std::string line, text;
    int found = 0;
    while (std::getline(file, line))
        if (line.rfind(mark, 0) == 0) {
            text = line.substr(mark.size());
            ++found;
        }
    if (found != 1)
        throw std::runtime_error(path.string() + " prints " + name + " " + std::to_string(found) + " times, not once");
    return number(text, path.string() + " " + name);
}

// Each unit's position and step from the mean voltage at its lowest and highest code, and the
// comparator threshold midway between the highest voltage read as 0 and the lowest read as 1
Sample measure(const std::vector<Row>& rows, const std::string& name)
{
    Sample sample;
    for (int unit = 0; unit < unit_count; ++unit) {
        std::map<int, std::pair<double, int>> sums;
        for (const auto& row : rows)
            if (row.unit == unit) {
                sums[row.code].first += row.volts;
                ++sums[row.code].second;
            }
        if (sums.size() < 2)
            throw std::runtime_error(name + ": unit " + std::to_string(unit) + " was decided at fewer than two codes");
        auto low = sums.begin();
        auto high = std::prev(sums.end());
        double low_volts = low->second.first / low->second.second;
        double high_volts = high->second.first / high->second.second;
        double step = (high_volts - low_volts) / (high->first - low->first);
        if (!(step > 0.0))
            throw std::runtime_error(name + ": unit " + std::to_string(unit) + " reads less above a higher code");
        sample.step[unit] = step;
        sample.position[unit] = low->first - low_volts / step;
    }

    double below = -INFINITY, above = INFINITY;
    for (const auto& row : rows) {
        if (row.out)
            above = std::min(above, row.volts);
        else
            below = std::max(below, row.volts);
    }
    if (!std::isfinite(below) || !std::isfinite(above))
        throw std::runtime_error(name + ": the comparator never answered both ways");
    sample.threshold_mv = 0.5 * (below + above);
    return sample;
}

double mean(const std::vector<double>& values)
{
    double sum = 0.0;
    for (double value : values)
        sum += value;
    return sum / static_cast<double>(values.size());
}

double sigma(const std::vector<double>& values)
{
    double average = mean(values), sum = 0.0;
    for (double value : values)
        sum += (value - average) * (value - average);
    return std::sqrt(sum / static_cast<double>(values.size() - 1));
}

void check_values(const std::vector<double>& values)
{
    if (values.empty())
        throw std::runtime_error("no values");
    for (double value : values)
        if (!std::isfinite(value))
            throw std::runtime_error("a value that is not a number");
}

}  // namespace

LoopStatistics derive_statistics(const std::filesystem::path& runs)
{
    if (!std::filesystem::is_directory(runs))
        throw std::runtime_error(runs.string() + " is not a folder of runs");
    std::vector<std::filesystem::path> folders;
    for (const auto& entry : std::filesystem::directory_iterator(runs))
        if (entry.is_directory())
            folders.push_back(entry.path());
    std::sort(folders.begin(), folders.end());

    // Measure every sample
    std::vector<Sample> samples;
    for (const auto& folder : folders) {
        Sample sample = measure(read_decisions(folder / "decisions.csv"), folder.filename().string());
        sample.corner = read_corner(folder / "command.log");
        for (int leg = 0; leg < 2; ++leg) {
            std::string name = "offset" + std::to_string(leg) + "_steps";
            sample.offset_leg_steps[leg] = read_figure(folder / "command.log", name);
            if (!(sample.offset_leg_steps[leg] > 0.0))
                throw std::runtime_error(folder.string() + ": " + name + " does not raise the reference");
        }
        samples.push_back(sample);
    }
    if (samples.empty())
        throw std::runtime_error("no runs in " + runs.string());

    // Pool the units against the mean of their own sample
    LoopStatistics statistics;
    statistics.samples = static_cast<int>(samples.size());
    double positions = 0.0, steps = 0.0;
    for (const auto& sample : samples) {
        std::vector<double> position(sample.position.begin(), sample.position.end());
        std::vector<double> step(sample.step.begin(), sample.step.end());
        double position_mean = mean(position), step_mean = mean(step);
        for (int unit = 0; unit < unit_count; ++unit) {
            positions += std::pow(position[unit] - position_mean, 2);
            steps += std::pow(step[unit] / step_mean - 1.0, 2);
        }
    }
    double freedom = static_cast<double>(samples.size() * (unit_count - 1));
    statistics.unit_sigma_steps = std::sqrt(positions / freedom);
    statistics.leg_sigma = std::sqrt(steps / freedom);

    // Steps, common shift, comparator threshold and offset legs at each corner
    std::map<std::string, std::vector<const Sample*>> by_corner;
    for (const auto& sample : samples)
        by_corner[sample.corner].push_back(&sample);
    for (const auto& [corner, members] : by_corner) {
        if (members.size() < 2)
            throw std::runtime_error("corner " + corner + " has fewer than two samples");
        std::vector<double> step, common, offset;
        std::array<std::vector<double>, 2> offset_leg;
        for (const Sample* sample : members) {
            step.push_back(mean({sample->step.begin(), sample->step.end()}));
            common.push_back(mean({sample->position.begin(), sample->position.end()}) - reset_code);
            offset.push_back(sample->threshold_mv);
            for (int leg = 0; leg < 2; ++leg)
                offset_leg[leg].push_back(sample->offset_leg_steps[leg]);
        }
        CornerStatistics figures;
        figures.corner = corner;
        figures.samples = static_cast<int>(members.size());
        figures.step_mv = mean(step);
        figures.common_mean_steps = mean(common);
        figures.common_sigma_steps = sigma(common);
        figures.offset_mean_mv = mean(offset);
        figures.offset_sigma_mv = sigma(offset);
        for (int leg = 0; leg < 2; ++leg) {
            figures.offset_leg_mean_steps[leg] = mean(offset_leg[leg]);
            figures.offset_leg_sigma_steps[leg] = sigma(offset_leg[leg]);
        }
        statistics.corners.push_back(figures);
    }
    return statistics;
}

void write_statistics(std::ostream& out, const LoopStatistics& statistics, const std::string& source)
{
    char line[500];
    out << "# " << source << "\n";
    out << "samples " << statistics.samples << "\n";
    std::snprintf(line, sizeof line, "unit_sigma_steps %.4f\nleg_sigma %.4f\n", statistics.unit_sigma_steps,
                  statistics.leg_sigma);
    out << line;
    for (const auto& corner : statistics.corners) {
        std::snprintf(line, sizeof line,
                      "corner %s samples %d step_mv %.3f common_mean_steps %.4f common_sigma_steps %.4f "
                      "offset_mean_mv %.3f offset_sigma_mv %.3f offset0_mean_steps %.4f offset0_sigma_steps %.4f "
                      "offset1_mean_steps %.4f offset1_sigma_steps %.4f\n",
                      corner.corner.c_str(), corner.samples, corner.step_mv, corner.common_mean_steps,
                      corner.common_sigma_steps, corner.offset_mean_mv, corner.offset_sigma_mv,
                      corner.offset_leg_mean_steps[0], corner.offset_leg_sigma_steps[0],
                      corner.offset_leg_mean_steps[1], corner.offset_leg_sigma_steps[1]);
        out << line;
    }
}

LoopStatistics read_statistics(const std::filesystem::path& file)
{
    std::ifstream in(file);
    if (!in)
        throw std::runtime_error("cannot read " + file.string());
    std::string line;
    if (!std::getline(in, line) || line.rfind("# ", 0) != 0)
        throw std::runtime_error(file.string() + " does not start with a line that names its run");

    LoopStatistics statistics;
    bool have_samples = false, have_unit = false, have_leg = false;
    int number_of_line = 1;
    while (std::getline(in, line)) {
        ++number_of_line;
        std::string where = file.string() + " line " + std::to_string(number_of_line);
        std::vector<std::string> fields;
        std::istringstream words(line);
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;
        const std::string& key = fields[0];
        if (key == "samples" && fields.size() == 2) {
            statistics.samples = whole(fields[1], 1, 100000, where);
            have_samples = true;
        } else if (key == "unit_sigma_steps" && fields.size() == 2) {
            statistics.unit_sigma_steps = number(fields[1], where);
            have_unit = true;
        } else if (key == "leg_sigma" && fields.size() == 2) {
            statistics.leg_sigma = number(fields[1], where);
            have_leg = true;
        } else if (key == "corner" && fields.size() == 22) {
            const std::array<std::string, 10> names{"samples",            "step_mv",
                                                    "common_mean_steps",  "common_sigma_steps",
                                                    "offset_mean_mv",     "offset_sigma_mv",
                                                    "offset0_mean_steps", "offset0_sigma_steps",
                                                    "offset1_mean_steps", "offset1_sigma_steps"};
            for (std::size_t n = 0; n < names.size(); ++n)
                if (fields[2 + 2 * n] != names[n])
                    throw std::runtime_error(where + ": '" + fields[2 + 2 * n] + "' where " + names[n] + " belongs");
            CornerStatistics corner;
            corner.corner = fields[1];
            corner.samples = whole(fields[3], 2, 100000, where);
            corner.step_mv = number(fields[5], where);
            corner.common_mean_steps = number(fields[7], where);
            corner.common_sigma_steps = number(fields[9], where);
            corner.offset_mean_mv = number(fields[11], where);
            corner.offset_sigma_mv = number(fields[13], where);
            for (int leg = 0; leg < 2; ++leg) {
                corner.offset_leg_mean_steps[leg] = number(fields[15 + 4 * leg], where);
                corner.offset_leg_sigma_steps[leg] = number(fields[17 + 4 * leg], where);
            }
            if (!(corner.step_mv > 0.0) || corner.common_sigma_steps < 0.0 || corner.offset_sigma_mv < 0.0)
                throw std::runtime_error(where + ": a step that is not positive or a negative sigma");
            for (int leg = 0; leg < 2; ++leg)
                if (!(corner.offset_leg_mean_steps[leg] > 0.0) || corner.offset_leg_sigma_steps[leg] < 0.0)
                    throw std::runtime_error(where + ": an offset leg that is not positive or a negative sigma");
            statistics.corners.push_back(corner);
        } else {
            throw std::runtime_error(where + ": cannot read '" + line + "'");
        }
    }
    if (!have_samples || !have_unit || !have_leg || statistics.corners.empty())
        throw std::runtime_error(file.string() + " lacks samples, unit_sigma_steps, leg_sigma or a corner");
    if (statistics.unit_sigma_steps < 0.0 || statistics.leg_sigma < 0.0)
        throw std::runtime_error(file.string() + " holds a negative sigma");
    return statistics;
}

double Gauss::operator()()
{
    constexpr double scale = 1.0 / 18446744073709551616.0;
    double u1 = (static_cast<double>(random_()) + 0.5) * scale;
    double u2 = (static_cast<double>(random_()) + 0.5) * scale;
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2);
}

double Die::reference(unsigned ref_offset) const
{
    double amps = reference_amps;
    for (int leg = 0; leg < 2; ++leg)
        if (ref_offset & (1u << leg))
            amps += offset_leg[leg];
    return amps;
}

Die draw_die(const LoopStatistics& statistics, std::size_t index, std::uint64_t seed)
{
    if (statistics.corners.empty())
        throw std::runtime_error("statistics without a corner");
    Gauss gauss(seed + index);
    Die die;
    die.corner = index % statistics.corners.size();
    const CornerStatistics& corner = statistics.corners[die.corner];
    die.ohms = corner.step_mv * 1e-3 / leg_amps;
    die.threshold_mv = corner.offset_mean_mv + corner.offset_sigma_mv * gauss();
    double common = corner.common_mean_steps + corner.common_sigma_steps * gauss();
    for (int unit = 0; unit < unit_count; ++unit) {
        die.position[unit] = reset_code + common + statistics.unit_sigma_steps * gauss();
        die.leg[unit] = leg_amps * (1.0 + statistics.leg_sigma * gauss());
    }

    // Offset legs in steps of the mean leg, as the trim bench measures them
    double step_amps = 0.0;
    for (double leg : die.leg)
        step_amps += leg / unit_count;
    for (int leg = 0; leg < 2; ++leg)
        die.offset_leg[leg] =
            step_amps * (corner.offset_leg_mean_steps[leg] + corner.offset_leg_sigma_steps[leg] * gauss());
    return die;
}

double share_over_pct(const std::vector<double>& values, double limit)
{
    check_values(values);
    auto over = std::count_if(values.begin(), values.end(), [limit](double value) { return value > limit; });
    return 100.0 * static_cast<double>(over) / static_cast<double>(values.size());
}

double percentile(const std::vector<double>& values, double share)
{
    check_values(values);
    if (!(share > 0.0 && share <= 100.0))
        throw std::runtime_error("a percentile outside 0 to 100 %");
    std::vector<double> sorted = values;
    std::sort(sorted.begin(), sorted.end());
    auto rank = static_cast<std::size_t>(std::ceil(share / 100.0 * static_cast<double>(sorted.size()) - 1e-9));
    return sorted[std::max<std::size_t>(rank, 1) - 1];
}

}  // namespace truce::trim
