// ngspice raw files
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>

#include "raw.hpp"

namespace fs = std::filesystem;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

const fs::path cases = fs::path(TRUCE_SOURCE_DIR) / "tests" / "cases" / "lane";
const fs::path work = fs::path(TRUCE_WORK_DIR);

// RC step from ngspice, written as a binary raw file
// Each test gets its own folder, because ctest runs them in parallel.
fs::path simulate_rc(const std::string& folder)
{
    const fs::path run = work / folder;
    fs::create_directories(run);
    fs::path deck = run / "rc.sp";
    fs::path raw = run / "rc.raw";
    {
        std::ofstream init(run / ".spiceinit");
        init << "set num_threads=1\n";
        std::ofstream out(deck);
        out << "* rc step\n"
               "vin in 0 pwl(0 0 10p 1)\n"
               "r1 in out 1k\n"
               "c1 out 0 1p\n"
               ".save v(out) i(vin)\n"
               ".tran 10p 5n 0 10p\n"
               ".end\n";
    }
    fs::remove(raw);
    std::string command = "cd '" + run.string() + "' && ngspice -b -r rc.raw rc.sp > rc.log 2>&1";
    REQUIRE(std::system(command.c_str()) == 0);
    return raw;
}

}  // namespace

TEST_CASE("binary raw file from ngspice")
{
    auto plot = truce::read_raw(simulate_rc("binary").string());
    CHECK(plot.name.find("Transient") != std::string::npos);
    const auto& time = plot.vector("time");
    const auto& out = plot.vector("V(OUT)");
    const auto& current = plot.vector("i(vin)");
    REQUIRE(time.size() > 100);
    CHECK_THAT(time.back(), WithinRel(5e-9, 1e-9));

    // One time constant in, the output is 1 - 1/e of the step
    std::size_t i = 0;
    while (time[i] < 1e-9 + 10e-12)
        ++i;
    CHECK_THAT(out[i], WithinAbs(1.0 - std::exp(-(time[i] - 10e-12) / 1e-9), 0.01));
    CHECK(current[i] < 0.0);
    CHECK_THAT(-current[i], WithinRel((1.0 - out[i]) / 1e3, 0.01));
}

TEST_CASE("cut binary raw file fails")
{
    fs::path raw = simulate_rc("cut");
    fs::path cut = work / "rc_cut.raw";
    fs::copy_file(raw, cut, fs::copy_options::overwrite_existing);
    fs::resize_file(cut, fs::file_size(raw) - 12);
    CHECK_THROWS_AS(truce::read_raw(cut.string()), std::runtime_error);
}

TEST_CASE("ASCII raw file and branch names")
{
    auto plot = truce::read_raw((cases / "ascii_tran_raw.txt").string());
    REQUIRE(plot.variables.size() == 3);
    CHECK(plot.vector("v(out)")[1] == 0.5);
    CHECK(plot.vector("i(vin)")[2] == -5e-4);
    CHECK(plot.vector("vin#branch")[1] == -1e-3);
    CHECK_THROWS_AS(plot.vector("v(missing)"), std::runtime_error);
}

TEST_CASE("garbled raw files fail")
{
    for (const char* name : {"garbled_count_raw.txt", "short_values_raw.txt", "backwards_time_raw.txt", "absent_raw.txt"}) {
        INFO(name);
        CHECK_THROWS_AS(truce::read_raw((cases / name).string()), std::runtime_error);
    }

    // Plain text is no raw file
    CHECK_THROWS_AS(truce::read_raw((cases / "ports.spice").string()), std::runtime_error);
}
