// Datasheet tool
#include "datasheet.hpp"

#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

void usage()
{
    std::cerr << "usage: truce_datasheet --sheet SHEET.toml --run CONFIG FOLDER NAME [--run ...]\n"
                 "                      [--readme README.md] [--output FILE] [--plot-data FILE]\n"
                 "  --sheet FILE       groups, bench figures without a row and plot columns\n"
                 "  --run C F NAME     a sign-off run of configuration C, its output or spec\n"
                 "                     folder F, and the words that name it under each table\n"
                 "  --readme FILE      replace the generated block of FILE in place\n"
                 "  --output FILE      write the generated block to FILE, or to stdout when FILE is -\n"
                 "  --plot-data FILE   write the plot columns against corner as CSV, or to stdout\n"
                 "  --root DIR         project root that configuration paths start from (.)\n";
}

void write_file(const std::string& path, const std::string& text)
{
    if (path == "-") {
        std::cout << text;
        return;
    }
    std::ofstream out(path);
    if (!(out << text))
        throw std::runtime_error("cannot write " + path);
    std::cerr << "truce_datasheet: wrote " << path << '\n';
}

}  // namespace

int main(int argc, char** argv)
{
    using namespace truce::datasheet;
    std::string sheet_path;
    std::string readme;
    std::string output;
    std::string plot_path;
    std::string root = ".";
    std::vector<Run> runs;

    // Read arguments
    for (int i = 1; i < argc; ++i) {
        const std::string arg = argv[i];
        if (arg == "--sheet" && i + 1 < argc) {
            sheet_path = argv[++i];
        } else if (arg == "--run" && i + 3 < argc) {
            runs.push_back(Run{argv[i + 1], argv[i + 2], argv[i + 3]});
            i += 3;
        } else if (arg == "--readme" && i + 1 < argc) {
            readme = argv[++i];
        } else if (arg == "--output" && i + 1 < argc) {
            output = argv[++i];
        } else if (arg == "--plot-data" && i + 1 < argc) {
            plot_path = argv[++i];
        } else if (arg == "--root" && i + 1 < argc) {
            root = argv[++i];
        } else if (arg == "-h" || arg == "--help") {
            usage();
            return 0;
        } else {
            usage();
            return 2;
        }
    }
    if (sheet_path.empty() || runs.empty() || (readme.empty() && output.empty() && plot_path.empty())) {
        usage();
        return 2;
    }

    try {
        for (const Run& run : runs) {
            if (run.name.empty())
                throw std::runtime_error("run of " + run.config + " has no name");
            std::cerr << "truce_datasheet: reading " << run.folder << " with " << run.config << '\n';
        }
        const Sheet sheet = read_sheet(sheet_path);
        const Datasheet datasheet = build(root, runs, sheet);
        const std::string block = markdown(datasheet);
        std::cerr << "truce_datasheet: " << datasheet.groups.size() << " tables\n";

        // Check the README before writing anything
        std::string updated;
        if (!readme.empty()) {
            std::ifstream in(readme);
            if (!in)
                throw std::runtime_error("cannot read " + readme);
            std::ostringstream text;
            text << in.rdbuf();
            updated = replace_block(text.str(), block);
        }
        const std::string plot = plot_path.empty() ? "" : plot_data(datasheet, sheet);

        if (!output.empty())
            write_file(output, block);
        if (!readme.empty())
            write_file(readme, updated);
        if (!plot_path.empty())
            write_file(plot_path, plot);
    } catch (const std::exception& error) {
        std::cerr << "truce_datasheet: " << error.what() << '\n';
        return 1;
    }
    return 0;
}
