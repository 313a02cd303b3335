// Fitted network of a route
#include "line.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <mutex>
#include <ostream>
#include <sstream>
#include <stdexcept>

namespace truce {

namespace {

// Parallel R-L branch in the series arm of a bridged-T section
struct Branch {
    double resistance = 0.0;
    double inductance = 0.0;
};

// Series arm Za of one constant-resistance bridged-T. The shunt arm is its
// dual R0^2 / Za, so each section is matched to 50 ohm at every frequency in
// the differential mode.
// Reflections from the route's own impedance are therefore not reproduced,
// only their effect on S21 between matched ports.
struct Section {
    double resistance = 0.0;
    double inductance = 0.0;
    std::vector<Branch> branches;
};

struct Network {
    double delay = 0.0;
    int sections = 0;
    Section section;
    double error = 0.0;  // worst |ln S21 error| over the check band
};

constexpr double check_low = 10e6;
constexpr double check_high = 6e9;
constexpr double fit_low = 1e6;
constexpr double fit_high = 10e9;
constexpr double tolerance = 0.015;  // Np and rad of S21
constexpr int most_poles = 8;
constexpr int most_sections = 16;

std::vector<double> log_grid(double low, double high, int points)
{
    std::vector<double> grid(points);
    for (int i = 0; i < points; ++i) {
        grid[i] = low * std::pow(high / low, double(i) / (points - 1));
    }
    return grid;
}

Complex pole_shape(double f_hz, double pole)
{
    const Complex s(0.0, f_hz / pole);
    return s / (1.0 + s);
}

Complex series_arm(const Section& section, double f_hz)
{
    const Complex jw(0.0, 2 * pi * f_hz);
    Complex z = section.resistance + jw * section.inductance;
    for (const Branch& branch : section.branches) {
        z += jw * branch.inductance * branch.resistance /
             (branch.resistance + jw * branch.inductance);
    }
    return z;
}

// Delay of the route with the dielectric capacitance as it is at f_hz
double delay_at(const Route& route, double f_hz)
{
    double delay = 0.0;
    for (const Trace& trace : route.traces) {
        const double c = capacitance(trace, dielectric(trace), f_hz).real();
        delay += trace.length * std::sqrt(trace.inductance * c);
    }
    return delay;
}

// ln S21 with the delay taken out, phase unwrapped upward from the lowest frequency
std::vector<Complex> log_transfer(const Route& route, double delay,
                                  const std::vector<double>& freqs)
{
    std::vector<Complex> result;
    double previous = 0.0;
    for (double f : freqs) {
        const Complex h = s21_analytic(route, f) * std::exp(Complex(0.0, 2 * pi * f * delay));
        double phase = std::arg(h);
        phase += 2 * pi * std::round((previous - phase) / (2 * pi));
        previous = phase;
        result.emplace_back(std::log(std::abs(h)), phase);
    }
    return result;
}

// Weighted least squares of Za by R + j*omega*L + pole shapes, all weights kept >= 0
bool fit_arm(const std::vector<double>& freqs, const std::vector<Complex>& target,
             const std::vector<double>& weight, const std::vector<double>& poles, Section& arm)
{
    const int columns = static_cast<int>(poles.size()) + 2;
    std::vector<bool> active(columns, true);
    const int rows = 2 * static_cast<int>(freqs.size());

    // Drop the most negative weight and solve again until none is negative
    for (int round = 0; round < columns; ++round) {
        std::vector<int> used;
        for (int c = 0; c < columns; ++c) {
            if (active[c]) {
                used.push_back(c);
            }
        }
        Eigen::MatrixXd a(rows, used.size());
        Eigen::VectorXd b(rows);
        for (std::size_t i = 0; i < freqs.size(); ++i) {
            for (std::size_t k = 0; k < used.size(); ++k) {
                const int c = used[k];
                Complex basis;
                if (c == 0) {
                    basis = 1.0;
                } else if (c == 1) {
                    basis = Complex(0.0, 2 * pi * freqs[i] * 1e-9);
                } else {
                    basis = pole_shape(freqs[i], poles[c - 2]);
                }
                a(2 * i, k) = weight[i] * basis.real();
                a(2 * i + 1, k) = weight[i] * basis.imag();
            }
            b(2 * i) = weight[i] * target[i].real();
            b(2 * i + 1) = weight[i] * target[i].imag();
        }
        const Eigen::VectorXd x = a.colPivHouseholderQr().solve(b);

        int worst = -1;
        double lowest = 0.0;
        for (std::size_t k = 0; k < used.size(); ++k) {
            if (x(k) < lowest) {
                lowest = x(k);
                worst = used[k];
            }
        }
        if (worst >= 0) {
            active[worst] = false;
            continue;
        }

        // Keep the solution, the j*omega column is scaled to nH
        arm = Section();
        for (std::size_t k = 0; k < used.size(); ++k) {
            const int c = used[k];
            if (c == 0) {
                arm.resistance = x(k);
            } else if (c == 1) {
                arm.inductance = x(k) * 1e-9;
            } else if (x(k) > 0) {
                arm.branches.push_back({x(k), x(k) / (2 * pi * poles[c - 2])});
            }
        }
        return true;
    }
    return false;
}

// Best arm for a given section and pole count over all pole spans
double fit_sections(const std::vector<double>& freqs, const std::vector<Complex>& transfer,
                    int sections, int count, Section& best)
{
    static const std::vector<double> corners = log_grid(3e6, 3e10, 17);

    // Split ln S21 evenly, each section gives 1 / (1 + Za / R0)
    std::vector<Complex> target;
    std::vector<double> weight;
    for (const Complex& value : transfer) {
        const Complex arm = port_impedance * (std::exp(-value / double(sections)) - 1.0);
        target.push_back(arm);
        weight.push_back(sections / std::abs(port_impedance + arm));
    }

    double lowest = std::numeric_limits<double>::infinity();
    for (double low : corners) {
        for (double high : corners) {
            if ((count == 1 && high != corners.front()) || (count > 1 && high <= low)) {
                continue;
            }
            const std::vector<double> poles =
                count == 1 ? std::vector<double>{low} : log_grid(low, high, count);
            Section arm;
            if (!fit_arm(freqs, target, weight, poles, arm)) {
                continue;
            }

            // Worst error of ln S21 over the check band
            double error = 0.0;
            for (std::size_t i = 0; i < freqs.size(); ++i) {
                if (freqs[i] < check_low || freqs[i] > check_high) {
                    continue;
                }
                const Complex fitted =
                    -double(sections) * std::log(1.0 + series_arm(arm, freqs[i]) / port_impedance);
                error = std::max(error, std::abs(fitted - transfer[i]));
            }
            if (error < lowest) {
                lowest = error;
                best = arm;
            }
        }
    }
    return lowest;
}

// Golden-section search of the delay taken out, for one section and pole count
double best_delay(const Route& route, const std::vector<double>& freqs, int sections, int count)
{
    auto error_at = [&](double delay) {
        Section arm;
        return fit_sections(freqs, log_transfer(route, delay, freqs), sections, count, arm);
    };
    const double ratio = (std::sqrt(5.0) - 1) / 2;
    double low = delay_at(route, fit_high * 1e3);
    double high = delay_at(route, fit_high);
    double left = high - ratio * (high - low);
    double right = low + ratio * (high - low);
    double left_error = error_at(left);
    double right_error = error_at(right);
    while (high - low > 0.2e-12) {
        if (left_error < right_error) {
            high = right;
            right = left;
            right_error = left_error;
            left = high - ratio * (high - low);
            left_error = error_at(left);
        } else {
            low = left;
            left = right;
            left_error = right_error;
            right = low + ratio * (high - low);
            right_error = error_at(right);
        }
    }
    return (low + high) / 2;
}

Network build(const Route& route)
{
    const std::vector<double> freqs = log_grid(fit_low, fit_high, 160);

    // Use a bare line for a lossless route
    Network network;
    network.delay = delay_at(route, fit_high);
    double largest = 0.0;
    for (const Complex& value : log_transfer(route, network.delay, freqs)) {
        largest = std::max(largest, std::abs(value));
    }
    if (largest < tolerance) {
        return network;
    }

    // Try section and pole counts by growing element count, each with its own delay
    std::vector<std::pair<int, int>> counts;
    for (int sections = 1; sections <= most_sections; ++sections) {
        for (int count = 1; count <= most_poles; ++count) {
            counts.emplace_back(sections, count);
        }
    }
    std::stable_sort(counts.begin(), counts.end(), [](const auto& a, const auto& b) {
        return a.first * (6 + 4 * a.second) < b.first * (6 + 4 * b.second);
    });

    double closest = std::numeric_limits<double>::infinity();
    double delay = best_delay(route, freqs, 4, 4);
    const std::vector<Complex> rough = log_transfer(route, delay, freqs);
    for (const auto& [sections, count] : counts) {
        // Skip counts that are far off even before their delay is tuned
        Section arm;
        double error = fit_sections(freqs, rough, sections, count, arm);
        closest = std::min(closest, error);
        if (error > 4 * tolerance) {
            continue;
        }

        delay = best_delay(route, freqs, sections, count);
        error = fit_sections(freqs, log_transfer(route, delay, freqs), sections, count, arm);
        closest = std::min(closest, error);
        if (error < tolerance) {
            network.delay = delay;
            network.sections = sections;
            network.section = arm;
            network.error = error;
            break;
        }
    }
    if (network.sections == 0) {
        throw std::runtime_error("route " + route.name + ": no network within " +
                                 std::to_string(tolerance) + " of ln S21, closest " +
                                 std::to_string(closest));
    }
    return network;
}

// Keep the last network, s21_network is called once per frequency
Network cached_build(const Route& route)
{
    static std::mutex lock;
    static std::string key;
    static Network network;

    std::ostringstream text;
    text.precision(17);
    for (const Trace& trace : route.traces) {
        text << trace.dc_resistance << ' ' << trace.skin_resistance << ' ' << trace.inductance
             << ' ' << trace.capacitance << ' ' << trace.loss_tangent << ' '
             << trace.reference_frequency << ' ' << trace.dielectric_low << ' '
             << trace.dielectric_high << ' ' << trace.length << '\n';
    }

    const std::lock_guard<std::mutex> guard(lock);
    if (text.str() != key) {
        network = build(route);
        key = text.str();
    }
    return network;
}

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// Writes the elements of one group, counting them and its nodes
class GroupWriter {
public:
    GroupWriter(std::ostream& out, std::string prefix) : out_(out), prefix_(std::move(prefix)) {}

    std::string node() { return prefix_ + std::to_string(++nodes_); }

    void element(char kind, const std::string& a, const std::string& b, double value)
    {
        out_ << kind << prefix_ << ++elements_ << ' ' << a << ' ' << b << ' ' << format(value)
             << '\n';
    }

    void line(const std::string& from, const std::string& to, double delay)
    {
        out_ << 'T' << prefix_ << ++elements_ << ' ' << from << " ref " << to
             << " ref z0=" << format(port_impedance) << " td=" << format(delay) << " rel=10\n";
    }

    int elements() const { return elements_; }
    int nodes() const { return nodes_; }

private:
    std::ostream& out_;
    std::string prefix_;
    int elements_ = 0;
    int nodes_ = 0;
};

// Through path of one bridged-T section, returns the middle node
std::string write_through(GroupWriter& writer, const Section& arm, const std::string& at,
                          const std::string& next)
{
    const double r0 = port_impedance;
    const std::string middle = writer.node();

    // Bridged-T resistors
    writer.element('R', at, middle, r0);
    writer.element('R', middle, next, r0);

    // Series arm
    std::string from = at;
    auto step = [&](bool last) { return last ? next : writer.node(); };
    const std::size_t parts = (arm.resistance > 0) + (arm.inductance > 0) + arm.branches.size();
    std::size_t done = 0;
    if (arm.resistance > 0) {
        const std::string to = step(++done == parts);
        writer.element('R', from, to, arm.resistance);
        from = to;
    }
    if (arm.inductance > 0) {
        const std::string to = step(++done == parts);
        writer.element('L', from, to, arm.inductance);
        from = to;
    }
    for (const Branch& branch : arm.branches) {
        const std::string to = step(++done == parts);
        writer.element('R', from, to, branch.resistance);
        writer.element('L', from, to, branch.inductance);
        from = to;
    }
    return middle;
}

// Place one shunt arm across the pair at twice the dual impedance instead of one
// to ref a side, to avoid a DC path to ground. This is exact for the differential
// mode, whose midpoint is a virtual ground.
void write_shunt(GroupWriter& writer, const Section& arm, const std::string& positive,
                 const std::string& negative)
{
    const double r0 = port_impedance;
    if (arm.resistance > 0) {
        writer.element('R', positive, negative, 2 * r0 * r0 / arm.resistance);
    }
    if (arm.inductance > 0) {
        writer.element('C', positive, negative, arm.inductance / (2 * r0 * r0));
    }
    for (const Branch& branch : arm.branches) {
        const std::string inner = writer.node();
        writer.element('R', positive, inner, 2 * r0 * r0 / branch.resistance);
        writer.element('C', inner, negative, branch.inductance / (2 * r0 * r0));
    }
}

NetworkSize emit(std::ostream& out, const Route& route, const std::string& subckt)
{
    const Network network = cached_build(route);

    out << "* Route " << route.name << " (generated), " << network.sections << " bridged-T section"
        << (network.sections == 1 ? "" : "s") << " and 50 ohm lossless lines\n";
    out << ".subckt " << subckt << " inp inn outp outn ref\n";
    GroupWriter positive(out, "p");
    GroupWriter negative(out, "n");
    GroupWriter shunt(out, "d");

    // Sections in cascade, shunt arms across the pair
    std::string at_positive = "inp";
    std::string at_negative = "inn";
    for (int s = 0; s < network.sections; ++s) {
        const std::string next_positive = positive.node();
        const std::string next_negative = negative.node();
        const std::string middle_positive =
            write_through(positive, network.section, at_positive, next_positive);
        const std::string middle_negative =
            write_through(negative, network.section, at_negative, next_negative);
        write_shunt(shunt, network.section, middle_positive, middle_negative);
        at_positive = next_positive;
        at_negative = next_negative;
    }

    // Delay lines
    positive.line(at_positive, "outp", network.delay);
    negative.line(at_negative, "outn", network.delay);
    out << ".ends " << subckt << '\n';

    NetworkSize size;
    size.sections = network.sections;
    size.elements = positive.elements() + negative.elements() + shunt.elements();
    size.nodes = positive.nodes() + negative.nodes() + shunt.nodes();
    return size;
}

}  // namespace

std::complex<double> s21_network(const Route& route, double f_hz)
{
    const Network network = cached_build(route);
    Complex s21 = std::exp(Complex(0.0, -2 * pi * f_hz * network.delay));
    for (int s = 0; s < network.sections; ++s) {
        s21 /= 1.0 + series_arm(network.section, f_hz) / port_impedance;
    }
    return s21;
}

NetworkSize network_size(const Route& route)
{
    std::ostringstream sink;
    return emit(sink, route, "size");
}

void write_spice(std::ostream& out, const Route& route, const std::string& subckt)
{
    emit(out, route, subckt);
}

}  // namespace truce
