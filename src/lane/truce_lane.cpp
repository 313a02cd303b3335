// Whole-lane PRBS7 bench
#include <fcntl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "eye.hpp"
#include "lane_deck.hpp"
#include "prbs.hpp"
#include "raw.hpp"
#include "route.hpp"

namespace fs = std::filesystem;

namespace {

// Least time from a word launch to any ckpar edge
constexpr double launch_margin = 2e-9;

std::string environment(const char* name)
{
    const char* value = std::getenv(name);
    if (!value || !*value)
        throw std::runtime_error(std::string("environment variable ") + name + " is not set");
    return value;
}

void progress(const std::string& text) { std::cout << "truce_lane: " << text << std::endl; }

double ngspice_cpu_seconds()
{
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
           1e-6 * static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

void run_ngspice(const fs::path& dir, const std::string& deck, const std::string& raw, const std::string& log)
{
    pid_t child = fork();
    if (child < 0)
        throw std::runtime_error("cannot start ngspice");
    if (child == 0) {
        if (chdir(dir.c_str()) != 0)
            _exit(126);
        int fd = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (fd < 0)
            _exit(126);
        dup2(fd, STDOUT_FILENO);
        dup2(fd, STDERR_FILENO);
        close(fd);
        execlp("ngspice", "ngspice", "-b", "-r", raw.c_str(), deck.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }
    int status = 0;
    if (waitpid(child, &status, 0) != child)
        throw std::runtime_error("lost the ngspice process");
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error("ngspice failed (status " + std::to_string(status) + "), see " +
                                 (dir / log).string());
}

truce::Waveform column(const truce::RawPlot& plot, const std::string& name, double scale = 1.0)
{
    truce::Waveform wave{plot.columns[0], plot.vector(name)};
    for (double& value : wave.value)
        value *= scale;
    return wave;
}

// Rising crossings of half the supply
std::vector<double> rising_edges(const truce::Waveform& wave, double level)
{
    std::vector<double> edges;
    for (std::size_t i = 1; i < wave.time.size(); ++i)
        if (wave.value[i - 1] < level && wave.value[i] >= level) {
            double weight = (level - wave.value[i - 1]) / (wave.value[i] - wave.value[i - 1]);
            edges.push_back(wave.time[i - 1] + weight * (wave.time[i] - wave.time[i - 1]));
        }
    return edges;
}

double parse_positive(const std::string& text, const std::string& what)
{
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size() || !(value > 0.0))
        throw std::runtime_error("garbled " + what + " '" + text + "'");
    return value;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        std::string route_path;
        std::string mode_name = "long";
        std::size_t bits = 300;

        // Parse options
        for (int i = 1; i < argc; ++i) {
            std::string option = argv[i];
            if (i + 1 >= argc)
                throw std::runtime_error("missing value after " + option);
            std::string value = argv[++i];
            if (option == "--route")
                route_path = value;
            else if (option == "--mode")
                mode_name = value;
            else if (option == "--bits")
                bits = static_cast<std::size_t>(parse_positive(value, "bit count"));
            else
                throw std::runtime_error("unknown option " + option);
        }
        if (route_path.empty())
            throw std::runtime_error("--route is required");
        if (mode_name != "long" && mode_name != "short")
            throw std::runtime_error("--mode must be long or short");
        truce::Mode mode = mode_name == "long" ? truce::Mode::long_route : truce::Mode::short_route;

        // Read the run's environment
        fs::path root = fs::current_path();
        fs::path dir = environment("SIGNOFF_DIR");
        std::string header = fs::absolute(environment("SIGNOFF_HEADER")).string();
        std::string netlist = fs::absolute(environment("SIGNOFF_NETLIST")).string();
        double vdd = parse_positive(environment("SIGNOFF_VDD"), "SIGNOFF_VDD");
        std::string temp = environment("SIGNOFF_TEMP");
        std::string corner = environment("SIGNOFF_CORNER");
        progress("corner " + corner + ", vdd " + std::to_string(vdd) + " V, " + temp + " C, " + mode_name +
                 " mode, " + std::to_string(bits) + " bits");

        // Collect the level files and the lane's ports
        truce::LaneDeck deck;
        deck.header = header;
        deck.netlist = netlist;
        deck.mode = mode;
        for (const char* name : {"wire_loads", "ser16", "ffe_streams", "lane"}) {
            fs::path file = root / "circuits" / (std::string(name) + ".spice");
            if (!fs::exists(file))
                throw std::runtime_error("missing level file " + file.string());
            deck.level_files.push_back(file.string());
        }
        deck.lane_ports = truce::subckt_ports(deck.level_files.back(), "lane");

        // Write the route network
        truce::Route route = truce::read_route(route_path);
        std::ostringstream network;
        truce::write_spice(network, route, "route");
        deck.route_network = network.str();
        double delay = truce::route_delay(route);
        progress("route " + route_path + ", delay " + std::to_string(delay * 1e9) + " ns");

        // Lay out the run and its data
        deck.timing = truce::lane_timing(bits, delay);
        const auto& timing = deck.timing;
        auto sent = truce::prbs7(timing.words * truce::word_bits);
        deck.words = truce::pack_words(sent);

        fs::create_directories(dir);
        {
            std::ofstream init(dir / ".spiceinit");
            init << "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";
            std::ofstream out(dir / "lane.sp");
            truce::write_lane_deck(out, deck);
            if (!init || !out)
                throw std::runtime_error("cannot write the deck in " + dir.string());
        }
        progress("run folder " + dir.string());
        progress("deck lane.sp, " + std::to_string(timing.words) + " words, stop at " +
                 std::to_string(timing.stop * 1e9) + " ns");

        // Simulate
        fs::remove(dir / "lane.raw");
        progress("running ngspice");
        run_ngspice(dir, "lane.sp", "lane.raw", "lane.log");
        progress("ngspice took " + std::to_string(ngspice_cpu_seconds()) + " s of CPU");

        auto plot = truce::read_raw((dir / "lane.raw").string());
        if (plot.columns[0].empty() || plot.columns[0].back() < timing.stop * (1.0 - 1e-6))
            throw std::runtime_error("transient stopped before " + std::to_string(timing.stop * 1e9) + " ns");

        // Check the launch margin against the simulated ckpar
        auto edges = rising_edges(column(plot, "v(ckpar)"), vdd / 2.0);
        if (edges.empty())
            throw std::runtime_error("ckpar never rises");
        double margin = INFINITY;
        for (std::size_t w = 0; w < timing.words; ++w) {
            double launch = timing.first_launch + static_cast<double>(w) * truce::word_period + 50e-12;
            if (launch > edges.back())
                break;
            for (double edge : edges)
                margin = std::min(margin, std::fabs(launch - edge));
        }
        progress("ckpar first rises at " + std::to_string(edges.front() * 1e9) + " ns (expected " +
                 std::to_string(timing.ckpar_rise * 1e9) + " ns), launch margin " +
                 std::to_string(margin * 1e9) + " ns");
        if (!(margin >= launch_margin))
            throw std::runtime_error("word launches fall within 2 ns of a ckpar edge");

        // Measure the eye
        auto eye = truce::difference(column(plot, "v(farp)"), column(plot, "v(farn)"));
        truce::EyeSetup setup;
        setup.unit_interval = truce::unit_interval;
        setup.start = timing.compare_start;
        setup.bits = bits;
        auto result = truce::measure_eye(eye, sent, setup);
        if (result.bits < bits)
            throw std::runtime_error("too few bits were compared");
        progress("aligned on sent bit " + std::to_string(result.shift) + " with " +
                 std::to_string(result.aligned_fraction * 100.0) + " % matching, best phase " +
                 std::to_string(result.best_offset / truce::unit_interval) + " UI");
        {
            std::ofstream csv(dir / "eye.csv");
            truce::write_eye_csv(csv, eye, setup, result);
            if (!csv)
                throw std::runtime_error("cannot write eye.csv");
        }

        // Average the supply and reference currents over whole PRBS7 periods
        double supply = truce::mean_over(column(plot, "i(vsupply)", -1.0), timing.compare_start, timing.energy_end);
        double reference = truce::mean_over(column(plot, "i(vmeter_iref)"), timing.compare_start, timing.energy_end);
        double energy = (supply + reference) * vdd / truce::bit_rate;
        progress("mean vdd current " + std::to_string(supply * 1e3) + " mA, iref " + std::to_string(reference * 1e6) +
                 " uA");
        if (!std::isfinite(energy) || energy <= 0.0)
            throw std::runtime_error("energy is not a positive number");

        std::printf("errors = %zu\n", result.errors);
        std::printf("bits = %zu\n", result.bits);
        std::printf("eye_height_mv = %.1f\n", result.height * 1e3);
        std::printf("eye_width_ui = %.2f\n", result.width);
        std::printf("energy_pj_per_bit = %.2f\n", energy * 1e12);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "truce_lane: " << error.what() << std::endl;
        return 1;
    }
}
