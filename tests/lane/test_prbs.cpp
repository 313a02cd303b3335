// PRBS7 and PWL sources
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cstdint>
#include <sstream>
#include <stdexcept>
#include <string>

#include "prbs.hpp"

using Catch::Matchers::WithinRel;

TEST_CASE("prbs7 starts with the known bits")
{
    // Seed all ones: six zeros, then the taps of x^7 + x^6 + 1
    auto bits = truce::prbs7(24);
    std::vector<int> expected = {0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0};
    CHECK(bits == expected);
}

TEST_CASE("prbs7 repeats after exactly 127 bits")
{
    auto bits = truce::prbs7(3 * truce::prbs7_period);
    for (std::size_t n = 0; n + truce::prbs7_period < bits.size(); ++n)
        REQUIRE(bits[n] == bits[n + truce::prbs7_period]);

    // No shorter period
    for (int period = 1; period < truce::prbs7_period; ++period) {
        bool repeats = true;
        for (int n = 0; n < truce::prbs7_period && repeats; ++n)
            repeats = bits[n] == bits[n + period];
        REQUIRE_FALSE(repeats);
    }

    int ones = 0;
    for (int n = 0; n < truce::prbs7_period; ++n)
        ones += bits[n];
    CHECK(ones == 64);
}

TEST_CASE("serial bits fill words from d0 up")
{
    auto bits = truce::prbs7(40);
    auto words = truce::pack_words(bits);
    REQUIRE(words.size() == 3);
    CHECK(words[0][6] == bits[6]);
    CHECK(words[1][0] == bits[16]);
    CHECK(words[1][13] == bits[29]);
    CHECK(words[2][7] == bits[39]);
    CHECK(words[2][8] == 0);
}

TEST_CASE("word sources ramp only where a bit changes")
{
    std::vector<std::vector<int>> words(3, std::vector<int>(truce::word_bits, 0));
    words[1][3] = 1;
    words[2][3] = 1;
    words[0][5] = 1;
    words[2][5] = 1;

    truce::PwlTiming timing;
    timing.t0 = 10e-9;
    timing.period = 5e-9;
    timing.edge = 100e-12;
    timing.rsrc = 200.0;
    std::ostringstream out;
    truce::write_word_sources(out, words, timing);
    std::string text = out.str();

    CHECK(text.find("vd3 d3_src 0 pwl(0 0\n+ 15.000000n 0 15.100000n {vdd})\n") != std::string::npos);
    CHECK(text.find("vd5 d5_src 0 pwl(0 0\n+ 10.000000n 0 10.100000n {vdd}\n+ 15.000000n {vdd} 15.100000n 0\n"
                    "+ 20.000000n 0 20.100000n {vdd})\n") != std::string::npos);
    CHECK(text.find("vd0 d0_src 0 pwl(0 0)\n") != std::string::npos);
    CHECK(text.find("rd15 d15_src d15 200\n") != std::string::npos);

    timing.edge = 6e-9;
    CHECK_THROWS_AS(truce::write_word_sources(out, words, timing), std::invalid_argument);
}

TEST_CASE("expected bits follow the send order")
{
    std::ostringstream out;
    truce::write_expect(out, truce::prbs7(8));
    CHECK(out.str() == "compose sent values 0 0 0 0 0 0 1 0\n");
}

TEST_CASE("spice numbers take scale suffixes")
{
    CHECK_THAT(truce::parse_spice_number("5.333333n"), WithinRel(5.333333e-9, 1e-12));
    CHECK_THAT(truce::parse_spice_number("100p"), WithinRel(100e-12, 1e-12));
    CHECK_THAT(truce::parse_spice_number("100ps"), WithinRel(100e-12, 1e-12));
    CHECK_THAT(truce::parse_spice_number("1Meg"), WithinRel(1e6, 1e-12));
    CHECK_THAT(truce::parse_spice_number("2m"), WithinRel(2e-3, 1e-12));
    CHECK_THAT(truce::parse_spice_number("200"), WithinRel(200.0, 1e-12));
    CHECK_THAT(truce::parse_spice_number("1e-9"), WithinRel(1e-9, 1e-12));
    CHECK_THROWS(truce::parse_spice_number("fast"));
    CHECK_THROWS(truce::parse_spice_number("10x"));
    CHECK_THROWS(truce::parse_spice_number("10n5"));
    CHECK_THROWS(truce::parse_spice_number(""));
}

TEST_CASE("logic words are checked against PRBS7")
{
    // Words from a later phase unpack d0 first and match at that phase
    auto bits = truce::prbs7(40 + 16 * 20);
    std::vector<int> late(bits.begin() + 40, bits.end());
    std::vector<std::uint16_t> words;
    for (std::size_t w = 0; w < late.size() / 16; ++w) {
        std::uint16_t word = 0;
        for (int n = 0; n < 16; ++n)
            word |= static_cast<std::uint16_t>(late[16 * w + n] << n);
        words.push_back(word);
    }
    auto unpacked = truce::serial_bits(truce::unpack_words(words));
    CHECK(unpacked == late);
    CHECK(truce::prbs7_phase(unpacked) == 40);

    // One flipped bit, bits in reverse word order, or too few bits fail
    auto flipped = unpacked;
    flipped[200] ^= 1;
    CHECK_THROWS_AS(truce::prbs7_phase(flipped), std::runtime_error);
    for (auto& word : words) {
        std::uint16_t reversed = 0;
        for (int n = 0; n < 16; ++n)
            reversed |= static_cast<std::uint16_t>(((word >> n) & 1) << (15 - n));
        word = reversed;
    }
    CHECK_THROWS_AS(truce::prbs7_phase(truce::serial_bits(truce::unpack_words(words))), std::runtime_error);
    CHECK_THROWS_AS(truce::prbs7_phase(std::vector<int>(100, 1)), std::runtime_error);
}
