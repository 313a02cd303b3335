// Route network tool
#include "route.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>

namespace {

void usage()
{
    std::cerr << "usage: truce_route ROUTE.toml [--subckt NAME] [--s21 FILE] [--stop HZ]\n"
                 "                   [--points N] [--info]\n"
                 "  --subckt NAME  write the route network as subcircuit NAME to stdout\n"
                 "  --s21 FILE     write frequency, analytic and network S21 (dB, degrees) to\n"
                 "                 FILE, or to stdout when FILE is -\n"
                 "  --stop HZ      last frequency of the S21 table (6e9)\n"
                 "  --points N     points of the S21 table, linear from stop/N (200)\n"
                 "  --info         print loss at 1.5 GHz, delay and network size to stderr\n"
                 "Sections that differ in impedance from their neighbours are written as lossless\n"
                 "lines of their own impedance, so the network reflects at the steps as the route\n"
                 "does. The network is within 0.015 of ln S21 from 10 MHz to 6 GHz, or none is\n"
                 "written and the exit status is 1.\n";
}

void write_s21(std::ostream& out, const truce::Route& route, double stop, int points)
{
    out << "# frequency_hz s21_analytic_db s21_network_db phase_analytic_deg phase_network_deg\n";
    for (int i = 1; i <= points; ++i) {
        const double f = stop * i / points;
        const std::complex<double> exact = truce::s21_analytic(route, f);
        const std::complex<double> lumped = truce::s21_network(route, f);
        char text[160];
        std::snprintf(text, sizeof text, "%.6e %.5f %.5f %.3f %.3f\n", f,
                      20 * std::log10(std::abs(exact)), 20 * std::log10(std::abs(lumped)),
                      std::arg(exact) * 180 / M_PI, std::arg(lumped) * 180 / M_PI);
        out << text;
    }
}

}  // namespace

int main(int argc, char** argv)
{
    std::string path;
    std::string subckt;
    std::string s21_file;
    double stop = 6e9;
    int points = 200;
    bool info = false;

    // Read arguments
    for (int i = 1; i < argc; ++i) {
        const std::string arg = argv[i];
        const bool has_value = i + 1 < argc;
        if (arg == "--subckt" && has_value) {
            subckt = argv[++i];
        } else if (arg == "--s21" && has_value) {
            s21_file = argv[++i];
        } else if (arg == "--stop" && has_value) {
            stop = std::atof(argv[++i]);
        } else if (arg == "--points" && has_value) {
            points = std::atoi(argv[++i]);
        } else if (arg == "--info") {
            info = true;
        } else if (arg == "-h" || arg == "--help") {
            usage();
            return 0;
        } else if (!arg.empty() && arg[0] != '-' && path.empty()) {
            path = arg;
        } else {
            usage();
            return 2;
        }
    }
    if (path.empty() || (subckt.empty() && s21_file.empty() && !info) || !(stop > 0) ||
        points < 1) {
        usage();
        return 2;
    }

    try {
        const truce::Route route = truce::read_route(path);

        if (info) {
            const truce::NetworkSize size = truce::network_size(route);
            std::fprintf(stderr, "loss_1g5_db = %.3f\n",
                         -20 * std::log10(std::abs(truce::s21_analytic(route, 1.5e9))));
            std::fprintf(stderr, "delay_ns = %.4f\n", truce::route_delay(route) * 1e9);
            std::fprintf(stderr, "sections = %d\n", size.sections);
            std::fprintf(stderr, "elements = %d\n", size.elements);
            std::fprintf(stderr, "nodes = %d\n", size.nodes);
        }

        if (!subckt.empty()) {
            truce::write_spice(std::cout, route, subckt);
        }

        if (s21_file == "-") {
            write_s21(std::cout, route, stop, points);
        } else if (!s21_file.empty()) {
            std::ofstream out(s21_file);
            if (!out) {
                throw std::runtime_error("cannot write " + s21_file);
            }
            write_s21(out, route, stop, points);
        }
    } catch (const std::exception& error) {
        std::cerr << "truce_route: " << error.what() << '\n';
        return 1;
    }
    return 0;
}
