// Output stage network of the current and trim decks
#include "output_network.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

#include "settings.hpp"

namespace truce {

namespace {

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string list(const std::string& prefix, int count)
{
    std::string text;
    for (int i = 0; i < count; ++i)
        text += (i ? " " : "") + prefix + std::to_string(i);
    return text;
}

}  // namespace

void write_output_network(std::ostream& out, const OutputNetwork& network)
{
    if (!(network.vdd > 0.0 && network.vdd < 5.0) || !(network.pad_farads >= 0.0 && network.pad_farads < 1e-9) ||
        !(network.load_ohms > 0.0 && std::isfinite(network.load_ohms)))
        throw std::invalid_argument("an output network needs a supply, pads and a load of real values");
    const std::string array_vdd = network.array_supply ? "vdd_array" : "vdd";

    // Supplies
    out << "vsupply vdd 0 " << number(network.vdd) << "\n";
    if (network.array_supply)
        out << "varray vdd_array 0 " << number(network.vdd) << "\n";
    out << "iiref 0 iref 100u\n";
    out << "riref iref 0 1meg\n\n";

    // Bias and sources, with a meter on every source drain
    out << "xbias iref bias_en vbn vbc vdd 0 bias\n";
    out << "xwl_bias vbn vbc 0 wl_bias\n";
    out << "xsources vbn " << list("src", cell_count) << " srcref ref_offset0 ref_offset1\n+";
    for (int unit = 0; unit < unit_count; ++unit)
        out << " " << list("trim" + std::to_string(unit) + "_", code_count - 1);
    out << " vdd 0 drv_sources\n";
    out << "xwl_sources " << list("src", cell_count) << " srcref 0 wl_drv_sources\n";
    for (int cell = 0; cell < cell_count; ++cell)
        out << "vmeter_src" << cell << " cas" << cell << " src" << cell << " 0\n";
    out << "vmeter_srcref casref srcref 0\n\n";

    // Array, comparator and the near-end network
    out << "xarray " << list("cas", cell_count) << " casref\n";
    out << "+ " << list("gp", cell_count) << "\n";
    out << "+ " << list("gn", cell_count) << "\n";
    out << "+ " << list("cen", cell_count) << "\n";
    out << "+ " << list("sense", unit_count) << " trim_en vbc sns ref padp padn " << array_vdd << " 0 drv_array\n";
    out << "xcomp sns ref cmp_ck trim_en cmp_out cmp_done vdd 0 trim_comp\n";
    out << "xwl_comp cmp_out cmp_done 0 wl_trim_comp\n";
    out << "cpadp padp 0 " << number(network.pad_farads) << "\n";
    out << "cpadn padn 0 " << number(network.pad_farads) << "\n";
    out << "rload padp padn " << number(network.load_ohms) << "\n";
    if (network.ac_sources) {
        out << "iacp 0 padp dc 0 ac 1\n";
        out << "iacn padn 0 dc 0 ac 1\n";
    }
    out << "\n";
}

}  // namespace truce
