// ngspice raw files
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <complex>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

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

TEST_CASE("every plot of an ASCII raw file, complex ones too")
{
    auto plots = truce::read_raw_plots((cases / "ascii_plots_raw.txt").string());
    REQUIRE(plots.size() == 2);
    CHECK(plots[0].name == "DC transfer characteristic");
    CHECK_FALSE(plots[0].complex());
    CHECK(plots[0].vector("i(vmeter)")[2] == 2e-3);

    REQUIRE(plots[1].complex());
    auto pad = plots[1].complex_vector("v(pad)");
    REQUIRE(pad.size() == 2);
    CHECK(pad[1] == std::complex<double>(40.0, -20.0));
    CHECK(plots[1].complex_vector("frequency")[1].real() == 1e9);

    // A transient reader refuses a file that starts with a sweep
    CHECK_THROWS_AS(truce::read_raw((cases / "ascii_plots_raw.txt").string()), std::runtime_error);
}

TEST_CASE("garbled or cut multi-plot raw files fail")
{
    for (const char* name : {"garbled_complex_raw.txt", "garbled_count_raw.txt", "short_values_raw.txt",
                             "absent_raw.txt"}) {
        INFO(name);
        CHECK_THROWS_AS(truce::read_raw_plots((cases / name).string()), std::runtime_error);
    }
    CHECK_THROWS_AS(truce::read_raw_plots((cases / "ports.spice").string()), std::runtime_error);
}

TEST_CASE("dc sweep and ac run appended by ngspice")
{
    // 1 mA per volt into 1 kohm, then an RC of 1 kohm and 1 pF
    const fs::path run = work / "appended";
    fs::create_directories(run);
    {
        std::ofstream init(run / ".spiceinit");
        init << "set num_threads=1\n";
        std::ofstream out(run / "sweep.sp");
        out << "* sweep and ac\n"
               "vin in 0 dc 0 ac 1\n"
               "r1 in out 1k\n"
               "c1 out 0 1p\n"
               ".control\n"
               "set appendwrite\n"
               "dc vin 0 2 1\n"
               "write sweep.raw v(out) i(vin)\n"
               "ac dec 10 1meg 1g\n"
               "write sweep.raw v(out)\n"
               ".endc\n"
               ".end\n";
    }
    fs::remove(run / "sweep.raw");
    std::string command = "cd '" + run.string() + "' && ngspice -b sweep.sp > sweep.log 2>&1";
    REQUIRE(std::system(command.c_str()) == 0);

    auto plots = truce::read_raw_plots((run / "sweep.raw").string());
    REQUIRE(plots.size() == 2);
    CHECK(plots[0].vector("v(out)") == std::vector<double>{0.0, 1.0, 2.0});
    CHECK_THAT(plots[0].vector("i(vin)")[2], WithinAbs(0.0, 1e-12));

    // At the pole the output is 1 / (1 + j)
    auto out = plots[1].complex_vector("v(out)");
    auto frequency = plots[1].complex_vector("frequency");
    REQUIRE(frequency.size() == 31);
    std::size_t pole = 0;
    double corner = 1.0 / (2.0 * M_PI * 1e3 * 1e-12);
    for (std::size_t i = 0; i < frequency.size(); ++i)
        if (std::fabs(std::log(frequency[i].real() / corner)) < std::fabs(std::log(frequency[pole].real() / corner)))
            pole = i;
    std::complex<double> expected = 1.0 / std::complex<double>(1.0, frequency[pole].real() / corner);
    CHECK_THAT(out[pole].real(), WithinAbs(expected.real(), 1e-6));
    CHECK_THAT(out[pole].imag(), WithinAbs(expected.imag(), 1e-6));
    CHECK(out[pole].imag() < 0.0);
}
