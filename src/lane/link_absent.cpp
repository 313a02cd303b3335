// Build without the link model and the logic
#include <stdexcept>

#include "link.hpp"
#include "link_bench.hpp"

namespace truce {

namespace {

[[noreturn]] void absent() { throw std::runtime_error("the link model and the Verilated logic are not in this build"); }

}  // namespace

bool link_built() { return false; }

LogicRun logic_on_model(const model::Blocks&, const Route&, bool, std::size_t, bool, const std::vector<CellSetting>&)
{
    absent();
}

int trim_failed_units(const model::Blocks&) { absent(); }

Waveform model_far_end(const model::Blocks&, const Route&, const std::vector<int>&, const LaneSettings&, double)
{
    absent();
}

namespace model {

std::vector<std::string> route_files(const std::string&) { absent(); }

std::vector<TapComparison> compare_taps(const Blocks&, const TrimCodes&, const std::vector<std::string>&, bool,
                                        const Noise&)
{
    absent();
}

}  // namespace model

}  // namespace truce
