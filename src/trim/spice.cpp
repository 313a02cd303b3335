// In-process ngspice session
#include "spice.hpp"

#include <sharedspice.h>

#include <algorithm>
#include <cmath>
#include <regex>
#include <stdexcept>

#include "figures.hpp"

namespace truce::trim {

namespace {

const std::regex error_line(R"(^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|)"
                            R"(interrupted due to error|Timestep too small|no such command|is not a valid .* line|)"
                            R"(^Undefined parameter|Unable to open|^Too (few|many) parameters|singular matrix)",
                            std::regex::icase);

// ngGet_Vec_Info hands back one static record, so copy it before the next call
vector_info find(const std::string& name)
{
    std::string copy = name;
    pvector_info info = ngGet_Vec_Info(copy.data());
    if (!info || !info->v_realdata || info->v_length <= 0)
        throw std::runtime_error("ngspice holds no real vector " + name);
    return *info;
}

}  // namespace

int send_char(char* text, int, void* user)
{
    auto* spice = static_cast<Spice*>(user);
    std::string line = text ? text : "";
    for (const char* stream : {"stdout ", "stderr "})
        if (line.rfind(stream, 0) == 0)
            line.erase(0, 7);
    spice->note(line);
    if (std::regex_search(line, error_line))
        spice->fail(line);
    return 0;
}

int send_status(char*, int, void*) { return 0; }

int controlled_exit(int status, bool, bool, int, void* user)
{
    auto* spice = static_cast<Spice*>(user);
    spice->exited_ = true;
    spice->fail("ngspice asked to exit with status " + std::to_string(status));
    return 0;
}

Spice::Spice(const std::filesystem::path& log) : log_(log)
{
    if (!log_)
        throw std::runtime_error("cannot write " + log.string());
    ngSpice_Init(send_char, send_status, controlled_exit, nullptr, nullptr,
                 nullptr, this);
    if (!error_.empty())
        throw std::runtime_error("ngspice did not start: " + error_);
}

void Spice::note(const std::string& line) { log_ << line << '\n'; }

void Spice::fail(const std::string& line)
{
    if (error_.empty())
        error_ = line;
}

void Spice::command(const std::string& text)
{
    if (exited_)
        throw std::runtime_error("ngspice has exited: " + error_);
    log_ << "> " << text << '\n';
    std::string copy = text;
    int status = ngSpice_Command(copy.data());
    log_.flush();
    if (!error_.empty())
        throw std::runtime_error("ngspice: " + error_ + " (after '" + text + "')");
    if (status != 0)
        throw std::runtime_error("ngspice refused '" + text + "'");
}

std::vector<double> Spice::vector(const std::string& name) const
{
    vector_info info = find(name);
    return {info.v_realdata, info.v_realdata + info.v_length};
}

double Spice::last(const std::string& name) const
{
    vector_info info = find(name);
    double value = info.v_realdata[info.v_length - 1];
    if (!std::isfinite(value))
        throw std::runtime_error(name + " is not a number");
    return value;
}

double Spice::at(const std::string& name, double t) const
{
    vector_info time = find("time");
    vector_info info = find(name);
    int length = std::min(time.v_length, info.v_length);
    const double* times = time.v_realdata;
    if (!(t >= times[0] && t <= times[length - 1]))
        throw std::runtime_error("time " + std::to_string(t * 1e9) + " ns is outside the transient (" +
                                 std::to_string(times[0] * 1e9) + " to " + std::to_string(times[length - 1] * 1e9) +
                                 " ns in plot " + ngSpice_CurPlot() + ")");
    int i = length - 1;
    while (i > 0 && times[i - 1] >= t)
        --i;
    if (i == 0)
        return info.v_realdata[0];
    std::vector<double> span{times[i - 1], times[i]};
    std::vector<double> value{info.v_realdata[i - 1], info.v_realdata[i]};
    return sample_at(span, value, t);
}

}  // namespace truce::trim
