// PRBS7 data and PWL sources
#include "prbs.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace truce {

std::vector<int> prbs7(std::size_t count)
{
    std::vector<int> bits;
    bits.reserve(count);
    unsigned state = 0x7f;
    for (std::size_t n = 0; n < count; ++n) {
        int bit = ((state >> 5) ^ (state >> 6)) & 1;
        state = ((state << 1) | bit) & 0x7f;
        bits.push_back(bit);
    }
    return bits;
}

std::vector<std::vector<int>> pack_words(const std::vector<int>& bits)
{
    std::vector<std::vector<int>> words((bits.size() + word_bits - 1) / word_bits,
                                        std::vector<int>(word_bits, 0));
    for (std::size_t n = 0; n < bits.size(); ++n)
        words[n / word_bits][n % word_bits] = bits[n];
    return words;
}

std::vector<std::vector<int>> unpack_words(const std::vector<std::uint16_t>& words)
{
    std::vector<std::vector<int>> bits(words.size(), std::vector<int>(word_bits, 0));
    for (std::size_t w = 0; w < words.size(); ++w)
        for (int n = 0; n < word_bits; ++n)
            bits[w][n] = (words[w] >> n) & 1;
    return bits;
}

std::vector<int> serial_bits(const std::vector<std::vector<int>>& words)
{
    std::vector<int> bits;
    for (const auto& word : words)
        bits.insert(bits.end(), word.begin(), word.end());
    return bits;
}

int prbs7_phase(const std::vector<int>& bits)
{
    if (bits.size() < static_cast<std::size_t>(prbs7_period))
        throw std::runtime_error("fewer than 127 bits cannot be checked against PRBS7");
    auto reference = prbs7(bits.size() + prbs7_period);
    for (int phase = 0; phase < prbs7_period; ++phase) {
        bool same = true;
        for (std::size_t n = 0; n < bits.size() && same; ++n)
            same = bits[n] == reference[n + phase];
        if (same)
            return phase;
    }
    throw std::runtime_error("the words do not follow PRBS7 at any phase");
}

static std::string format_time(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6fn", seconds * 1e9);
    return text;
}

static const char* level(int bit) { return bit ? "{vdd}" : "0"; }

void write_word_sources(std::ostream& out, const std::vector<std::vector<int>>& words,
                        const PwlTiming& timing)
{
    if (timing.period <= timing.edge || timing.edge <= 0.0 || timing.t0 < 0.0 || timing.rsrc <= 0.0)
        throw std::invalid_argument("word period must exceed a positive edge, t0 and rsrc must not be negative");

    for (int k = 0; k < word_bits; ++k) {
        // Start low and emit a ramp only where the bit changes
        out << "vd" << k << " d" << k << "_src 0 pwl(0 0";
        int previous = 0;
        for (std::size_t w = 0; w < words.size(); ++w) {
            int bit = words[w][k];
            if (bit == previous)
                continue;
            double start = timing.t0 + static_cast<double>(w) * timing.period;
            out << "\n+ " << format_time(start) << ' ' << level(previous) << ' '
                << format_time(start + timing.edge) << ' ' << level(bit);
            previous = bit;
        }
        out << ")\n";
        out << "rd" << k << " d" << k << "_src d" << k << ' ' << timing.rsrc << '\n';
    }
}

void write_expect(std::ostream& out, const std::vector<int>& bits)
{
    out << "compose sent values";
    for (int bit : bits)
        out << ' ' << bit;
    out << '\n';
}

double parse_spice_number(const std::string& text)
{
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw std::invalid_argument("not a number: '" + text + "'");
    }

    std::string suffix;
    for (std::size_t i = used; i < text.size(); ++i)
        suffix += static_cast<char>(std::tolower(static_cast<unsigned char>(text[i])));

    double scale = 1.0;
    if (suffix.empty() || suffix == "s")
        scale = 1.0;
    else if (suffix.rfind("meg", 0) == 0)
        scale = 1e6;
    else if (suffix.rfind("mil", 0) == 0)
        scale = 25.4e-6;
    else {
        switch (suffix[0]) {
        case 't': scale = 1e12; break;
        case 'g': scale = 1e9; break;
        case 'k': scale = 1e3; break;
        case 'm': scale = 1e-3; break;
        case 'u': scale = 1e-6; break;
        case 'n': scale = 1e-9; break;
        case 'p': scale = 1e-12; break;
        case 'f': scale = 1e-15; break;
        default: throw std::invalid_argument("unknown scale in '" + text + "'");
        }
        // Accept a unit after the scale (100ps, 200ohm) but nothing numeric
        for (std::size_t i = 1; i < suffix.size(); ++i)
            if (!std::isalpha(static_cast<unsigned char>(suffix[i])))
                throw std::invalid_argument("garbled number '" + text + "'");
    }
    if (!std::isfinite(value))
        throw std::invalid_argument("not a finite number: '" + text + "'");
    return value * scale;
}

}  // namespace truce
