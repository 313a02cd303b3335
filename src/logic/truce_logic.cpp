// Logic benches: Verilator cases and the Icarus reset bench
#include <sys/resource.h>
#include <sys/wait.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <regex>
#include <stdexcept>
#include <string>
#include <vector>

#include "cases.hpp"

namespace fs = std::filesystem;

namespace {

void progress(const std::string& text) { std::cout << "truce_logic: " << text << std::endl; }

double cpu_seconds(int who)
{
    rusage usage{};
    getrusage(who, &usage);
    return static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
           1e-6 * static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

std::string quoted(const fs::path& path) { return "'" + path.string() + "'"; }

// Runs a shell command and returns its output, throwing if it fails
std::string run(const std::string& command)
{
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        throw std::runtime_error("cannot start: " + command);
    std::string output;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    int status = pclose(pipe);
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error("failed (status " + std::to_string(status) + "): " + command + "\n" + output);
    return output;
}

int reset_bench(const fs::path& rtl, const fs::path& bench, const fs::path& work)
{
    std::vector<fs::path> sources;
    for (const auto& entry : fs::directory_iterator(rtl))
        if (entry.path().extension() == ".sv")
            sources.push_back(entry.path());
    if (sources.empty())
        throw std::runtime_error("no RTL in " + rtl.string());
    if (!fs::exists(bench))
        throw std::runtime_error("no reset bench " + bench.string());
    std::sort(sources.begin(), sources.end());

    fs::create_directories(work);
    fs::path compiled = work / "truce_top_reset.vvp";
    std::string command = "iverilog -g2012 -Wall -o " + quoted(compiled) + " -s truce_top_reset " + quoted(bench);
    for (const auto& source : sources)
        command += " " + quoted(source);
    progress("compiling the reset bench with Icarus");
    run(command);
    progress("running the reset bench");
    std::string output = run("vvp -n " + quoted(compiled));
    std::cout << output;

    std::smatch match;
    static const std::regex figure(R"(^unknown_outputs = (\d+)\s*$)", std::regex::multiline);
    if (!std::regex_search(output, match, figure))
        throw std::runtime_error("the reset bench printed no unknown_outputs");
    return std::stoi(match[1]);
}

}  // namespace

int main(int argc, char** argv)
{
    fs::path cases = "tests/cases/logic";
    fs::path rtl = "rtl";
    fs::path bench = "tests/logic/truce_top_reset.sv";
    const char* signoff_dir = std::getenv("SIGNOFF_DIR");
    fs::path work = signoff_dir && *signoff_dir ? fs::path(signoff_dir) : fs::path("build/logic");
    bool reset_only = false;

    for (int n = 1; n < argc; ++n) {
        std::string option = argv[n];
        if (option == "--reset-only") {
            reset_only = true;
            continue;
        }
        if (n + 1 >= argc) {
            std::cerr << "truce_logic: " << option << " needs a value\n";
            return 2;
        }
        if (option == "--cases")
            cases = argv[++n];
        else if (option == "--rtl")
            rtl = argv[++n];
        else if (option == "--reset-bench")
            bench = argv[++n];
        else if (option == "--work")
            work = argv[++n];
        else {
            std::cerr << "truce_logic: unknown option " << option
                      << " (options: --cases DIR, --rtl DIR, --reset-bench FILE, --work DIR, --reset-only)\n";
            return 2;
        }
    }

    try {
        if (reset_only) {
            std::cout << "unknown_outputs = " << reset_bench(rtl, bench, work) << std::endl;
            return 0;
        }

        // Read every case first, so a garbled one stops the bench
        std::vector<fs::path> files;
        if (fs::is_directory(cases))
            for (const auto& entry : fs::directory_iterator(cases))
                if (entry.path().extension() == ".case")
                    files.push_back(entry.path());
        if (files.empty())
            throw std::runtime_error("no cases in " + cases.string());
        std::sort(files.begin(), files.end());
        std::vector<truce::logic::Case> tests;
        for (const auto& file : files)
            tests.push_back(truce::logic::read_case(file));

        std::size_t failures = 0, listed = 0;
        for (const auto& test : tests) {
            std::vector<std::string> misses = truce::logic::run_case(test);
            for (const auto& miss : misses)
                std::cout << "logic case " << test.name << ": " << (test.listed_miss.empty() ? "miss" : "listed miss")
                          << ": " << miss << std::endl;
            if (misses.empty())
                std::cout << "logic case " << test.name << ": pass" << std::endl;
            else if (!test.listed_miss.empty())
                std::cout << "logic case " << test.name << ": listed, " << test.listed_miss << std::endl;
            (test.listed_miss.empty() ? failures : listed) += misses.size();
        }
        progress(std::to_string(tests.size()) + " Verilator cases took " + std::to_string(cpu_seconds(RUSAGE_SELF)) +
                 " s of CPU");

        int unknown = reset_bench(rtl, bench, work);
        progress("Icarus took " + std::to_string(cpu_seconds(RUSAGE_CHILDREN)) + " s of CPU");

        std::cout << "failures = " << failures << std::endl;
        std::cout << "listed_misses = " << listed << std::endl;
        std::cout << "unknown_outputs = " << unknown << std::endl;
        std::printf("cpu_s = %.1f\n", cpu_seconds(RUSAGE_SELF) + cpu_seconds(RUSAGE_CHILDREN));
    } catch (const std::exception& error) {
        std::cerr << "truce_logic: " << error.what() << std::endl;
        return 1;
    }
    return 0;
}
