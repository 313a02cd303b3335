// Fitted network of a route
#include "line.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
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

// Loss sections in cascade: copies of one fitted arm, then pole sections whose
// series arm is a single inductor, then the delay line
struct Network {
    double delay = 0.0;
    int sections = 0;
    Section section;
    int poles = 0;
    double pole_frequency = 0.0;  // Hz, of each pole section, R0 / (2 pi L)
    double error = 0.0;           // worst |ln S21 error| over the check band
};

// One shape of network tried by the search
struct Shape {
    int sections = 0;
    int count = 0;  // poles of the fitted arm
    int poles = 0;
    double pole_frequency = 0.0;
    int elements = 0;
};

constexpr double check_low = 10e6;
constexpr double check_high = 6e9;
constexpr double fit_low = 1e6;
constexpr double fit_high = 10e9;
constexpr double tolerance = 0.015;  // Np and rad of S21
constexpr int most_poles = 6;
constexpr int most_sections = 8;
constexpr int most_pole_sections = 32;
constexpr int most_elements = 700;
constexpr double pole_frequencies[] = {10e9, 14e9};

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

// Elements of the whole subcircuit at most, both lines and the shunt arms
int element_count(int sections, int count, int poles)
{
    return sections * (10 + 6 * count) + 7 * poles + 2;
}

// ln S21 of one pole section, 1 / (1 + j f / pole_frequency)
Complex log_pole(double f_hz, double pole_frequency)
{
    return -std::log(Complex(1.0, f_hz / pole_frequency));
}

// ln S21 with the delay and the pole sections taken out, phase unwrapped upward
// from the lowest frequency
std::vector<Complex> log_transfer(const Route& route, double delay,
                                  const std::vector<double>& freqs, int poles = 0,
                                  double pole_frequency = 1.0)
{
    std::vector<Complex> result;
    double previous = 0.0;
    for (double f : freqs) {
        const Complex h = s21_analytic(route, f) * std::exp(Complex(0.0, 2 * pi * f * delay));
        double phase = std::arg(h);
        phase += 2 * pi * std::round((previous - phase) / (2 * pi));
        previous = phase;
        Complex value(std::log(std::abs(h)), phase);
        if (poles > 0) {
            value -= double(poles) * log_pole(f, pole_frequency);
        }
        result.push_back(value);
    }
    return result;
}

// Weighted least squares of Za by R + j*omega*L + pole shapes, all weights kept >= 0
bool fit_arm(const std::vector<double>& freqs, const std::vector<Complex>& target,
             const std::vector<double>& weight, const std::vector<double>& poles, Section& arm)
{
    const int columns = static_cast<int>(poles.size()) + 2;
    const int rows = 2 * static_cast<int>(freqs.size());

    // Weighted basis, j*omega scaled to nH
    Eigen::MatrixXd a(rows, columns);
    Eigen::VectorXd b(rows);
    for (std::size_t i = 0; i < freqs.size(); ++i) {
        for (int c = 0; c < columns; ++c) {
            Complex basis;
            if (c == 0) {
                basis = 1.0;
            } else if (c == 1) {
                basis = Complex(0.0, 2 * pi * freqs[i] * 1e-9);
            } else {
                basis = pole_shape(freqs[i], poles[c - 2]);
            }
            a(2 * i, c) = weight[i] * basis.real();
            a(2 * i + 1, c) = weight[i] * basis.imag();
        }
        b(2 * i) = weight[i] * target[i].real();
        b(2 * i + 1) = weight[i] * target[i].imag();
    }

    // Normal equations with unit columns, small enough to solve again each round
    const Eigen::VectorXd scale = a.colwise().norm().cwiseMax(1e-300).cwiseInverse();
    a = a * scale.asDiagonal();
    const Eigen::MatrixXd gram = a.transpose() * a;
    const Eigen::VectorXd right = a.transpose() * b;

    // Drop the most negative weight and solve again until none is negative
    std::vector<bool> active(columns, true);
    for (int round = 0; round < columns; ++round) {
        std::vector<int> used;
        for (int c = 0; c < columns; ++c) {
            if (active[c]) {
                used.push_back(c);
            }
        }
        const int size = static_cast<int>(used.size());
        Eigen::MatrixXd g(size, size);
        Eigen::VectorXd h(size);
        for (int j = 0; j < size; ++j) {
            h(j) = right(used[j]);
            for (int k = 0; k < size; ++k) {
                g(j, k) = gram(used[j], used[k]);
            }
        }
        Eigen::VectorXd x = g.ldlt().solve(h);
        for (int k = 0; k < size; ++k) {
            x(k) *= scale(used[k]);
        }
        if (!x.allFinite()) {
            return false;
        }

        int worst = -1;
        double lowest = 0.0;
        for (int k = 0; k < size; ++k) {
            if (x(k) < lowest) {
                lowest = x(k);
                worst = used[k];
            }
        }
        if (worst >= 0) {
            active[worst] = false;
            continue;
        }

        // Keep the solution
        arm = Section();
        for (int k = 0; k < size; ++k) {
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

// Golden-section search of the delay taken out, for one shape (Kiefer, "Sequential
// minimax search for a maximum", Proceedings of the AMS 4, 1953)
double best_delay(const Route& route, const std::vector<double>& freqs, const Shape& shape,
                  double resolution = 0.2e-12)
{
    auto error_at = [&](double delay) {
        Section arm;
        return fit_sections(
            freqs, log_transfer(route, delay, freqs, shape.poles, shape.pole_frequency),
            shape.sections, shape.count, arm);
    };
    const double ratio = (std::sqrt(5.0) - 1) / 2;
    double low = delay_at(route, fit_high * 1e3);
    double high = delay_at(route, fit_high);
    double left = high - ratio * (high - low);
    double right = low + ratio * (high - low);
    double left_error = error_at(left);
    double right_error = error_at(right);
    while (high - low > resolution) {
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

// Fit the route as a cascade of matched sections, smallest network first.
// Copies of one fitted arm carry loss and phase in a fixed ratio, and each copy
// must stay positive real, so a lossy route would need many copies of a many-pole
// arm. Most of that phase is the minimum phase of the route's loss above the band
// (Bode, "Network Analysis and Feedback Amplifier Design", 1945, chapter 14).
// Pole sections, one inductor in the series arm, carry it at 7 elements each, and
// a few fitted copies carry the loss shape. Both are constant-resistance bridged-T
// sections (Zobel, "Distortion correction in electrical circuits with constant
// resistance recurrent networks", Bell System Technical Journal 7, 1928).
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

    // List shapes by growing element count
    std::vector<Shape> shapes;
    for (int sections = 1; sections <= most_sections; ++sections) {
        for (int count = 1; count <= most_poles; ++count) {
            for (int poles = 0; poles <= most_pole_sections; poles += 2) {
                for (double pole_frequency : pole_frequencies) {
                    const int elements = element_count(sections, count, poles);
                    if (elements <= most_elements) {
                        shapes.push_back({sections, count, poles, pole_frequency, elements});
                    }
                    if (poles == 0) {
                        break;
                    }
                }
            }
        }
    }
    std::stable_sort(shapes.begin(), shapes.end(), [](const Shape& a, const Shape& b) {
        return a.elements < b.elements;
    });

    // Screen each shape at a rough delay of its pole group, then tune the delay.
    // The delay moves by tens of ps with the pole group, so one rough delay for
    // all shapes screened out every shape of some lossy routes.
    std::map<std::pair<int, double>, std::vector<Complex>> rough;
    double closest = std::numeric_limits<double>::infinity();
    for (const Shape& shape : shapes) {
        const auto group = std::make_pair(shape.poles, shape.pole_frequency);
        if (rough.count(group) == 0) {
            Shape probe = shape;
            probe.sections = shape.poles == 0 ? 4 : 2;
            probe.count = 4;
            rough[group] = log_transfer(route, best_delay(route, freqs, probe, 2e-12), freqs,
                                        shape.poles, shape.pole_frequency);
        }
        Section arm;
        double error = fit_sections(freqs, rough[group], shape.sections, shape.count, arm);
        closest = std::min(closest, error);
        if (error > 4 * tolerance) {
            continue;
        }

        const double delay = best_delay(route, freqs, shape);
        error = fit_sections(
            freqs, log_transfer(route, delay, freqs, shape.poles, shape.pole_frequency),
            shape.sections, shape.count, arm);
        closest = std::min(closest, error);
        if (error < tolerance) {
            network.delay = delay;
            network.sections = shape.sections;
            network.section = arm;
            network.poles = shape.poles;
            network.pole_frequency = shape.pole_frequency;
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

// Series arm of a pole section
Section pole_arm(const Network& network)
{
    Section arm;
    arm.inductance = port_impedance / (2 * pi * network.pole_frequency);
    return arm;
}

NetworkSize emit(std::ostream& out, const Route& route, const std::string& subckt)
{
    const Network network = cached_build(route);
    const int total = network.sections + network.poles;

    out << "* Route " << route.name << " (generated), " << total << " bridged-T section"
        << (total == 1 ? "" : "s") << " and 50 ohm lossless lines\n";
    out << ".subckt " << subckt << " inp inn outp outn ref\n";
    GroupWriter positive(out, "p");
    GroupWriter negative(out, "n");
    GroupWriter shunt(out, "d");

    // Sections in cascade, shunt arms across the pair
    std::vector<Section> arms(network.sections, network.section);
    arms.insert(arms.end(), network.poles, pole_arm(network));
    std::string at_positive = "inp";
    std::string at_negative = "inn";
    for (const Section& arm : arms) {
        const std::string next_positive = positive.node();
        const std::string next_negative = negative.node();
        const std::string middle_positive =
            write_through(positive, arm, at_positive, next_positive);
        const std::string middle_negative =
            write_through(negative, arm, at_negative, next_negative);
        write_shunt(shunt, arm, middle_positive, middle_negative);
        at_positive = next_positive;
        at_negative = next_negative;
    }

    // Delay lines
    positive.line(at_positive, "outp", network.delay);
    negative.line(at_negative, "outn", network.delay);
    out << ".ends " << subckt << '\n';

    NetworkSize size;
    size.sections = total;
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
    if (network.poles > 0) {
        s21 *= std::exp(double(network.poles) * log_pole(f_hz, network.pole_frequency));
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
