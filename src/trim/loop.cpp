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

    // Steps, common shift and comparator threshold at each corner
    std::map<std::string, std::vector<const Sample*>> by_corner;
    for (const auto& sample : samples)
        by_corner[sample.corner].push_back(&sample);
    for (const auto& [corner, members] : by_corner) {
        if (members.size() < 2)
            throw std::runtime_error("corner " + corner + " has fewer than two samples");
        std::vector<double> step, common, offset;
        for (const Sample* sample : members) {
            step.push_back(mean({sample->step.begin(), sample->step.end()}));
            common.push_back(mean({sample->position.begin(), sample->position.end()}) - reset_code);
            offset.push_back(sample->threshold_mv);
        }
        CornerStatistics figures;
        figures.corner = corner;
        figures.samples = static_cast<int>(members.size());
        figures.step_mv = mean(step);
        figures.common_mean_steps = mean(common);
        figures.common_sigma_steps = sigma(common);
        figures.offset_mean_mv = mean(offset);
        figures.offset_sigma_mv = sigma(offset);
        statistics.corners.push_back(figures);
    }
    return statistics;
}

void write_statistics(std::ostream& out, const LoopStatistics& statistics, const std::string& source)
{
    char line[400];
    out << "# " << source << "\n";
    out << "samples " << statistics.samples << "\n";
    std::snprintf(line, sizeof line, "unit_sigma_steps %.4f\nleg_sigma %.4f\n", statistics.unit_sigma_steps,
                  statistics.leg_sigma);
    out << line;
    for (const auto& corner : statistics.corners) {
        std::snprintf(line, sizeof line,
                      "corner %s samples %d step_mv %.3f common_mean_steps %.4f common_sigma_steps %.4f "
                      "offset_mean_mv %.3f offset_sigma_mv %.3f\n",
                      corner.corner.c_str(), corner.samples, corner.step_mv, corner.common_mean_steps,
                      corner.common_sigma_steps, corner.offset_mean_mv, corner.offset_sigma_mv);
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
        } else if (key == "corner" && fields.size() == 14) {
            const std::array<std::string, 6> names{"samples",            "step_mv",        "common_mean_steps",
                                                   "common_sigma_steps", "offset_mean_mv", "offset_sigma_mv"};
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
            if (!(corner.step_mv > 0.0) || corner.common_sigma_steps < 0.0 || corner.offset_sigma_mv < 0.0)
                throw std::runtime_error(where + ": a step that is not positive or a negative sigma");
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
