// Labels and plot data
#include "link.hpp"

#include <cstdio>
#include <string>

namespace truce::model {

namespace {

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

const char* tap_name(Tap tap)
{
    switch (tap) {
    case Tap::pre: return "pre";
    case Tap::main: return "main";
    case Tap::post: return "post";
    case Tap::post2: return "post2";
    case Tap::off: break;
    }
    return "off";
}

}  // namespace

std::string estimate_label(const Noise& noise)
{
    return "estimate from the link model, " + format("%.3g", noise.volts_rms * 1e3) + " mV rms noise and " +
           format("%.3g", noise.jitter_rms * 1e12) + " ps rms jitter";
}

void write_bathtub_csv(std::ostream& out, const StatEye& eye)
{
    out << "phase_ps,log10_ber_estimate,height_1e12_mv_estimate\n";
    for (std::size_t i = 0; i < eye.phase.size(); ++i)
        out << format("%.4f", eye.phase[i] * 1e12) << ',' << format("%.4f", eye.log10_ber[i]) << ','
            << format("%.4f", eye.height[i] * 1e3) << '\n';
}

void write_training_csv(std::ostream& out, const Training& training)
{
    out << "step,eye_1e12_mv_estimate\n";
    for (std::size_t n = 0; n < training.trace.size(); ++n)
        out << n << ',' << format("%.4f", training.trace[n].eye_1e12 * 1e3) << '\n';
}

std::string describe(const Taps& taps)
{
    std::string cells;
    for (int cell = 0; cell < cell_count; ++cell) {
        const CellTap& setting = taps[cell];
        cells += std::string(cell ? " " : "") + tap_name(setting.tap) +
                 (setting.sign && setting.tap != Tap::off ? "-" : "");
    }
    return "pre " + format("%+.4g", tap_units(taps, Tap::pre)) + ", main " + format("%+.4g", tap_units(taps, Tap::main)) +
           ", post " + format("%+.4g", tap_units(taps, Tap::post)) + ", post2 " +
           format("%+.4g", tap_units(taps, Tap::post2)) + " units (cells " + cells + ")";
}

double tap_units(const Taps& taps, Tap tap)
{
    double sum = 0.0;
    for (int cell = 0; cell < cell_count; ++cell)
        if (taps[cell].tap == tap)
            sum += taps[cell].sign ? -cell_weight(cell) : cell_weight(cell);
    return sum;
}

}  // namespace truce::model
