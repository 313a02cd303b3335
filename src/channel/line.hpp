// Per-unit-length line model
#pragma once

#include "route.hpp"

#include <array>
#include <complex>

namespace truce {

using Complex = std::complex<double>;
using Abcd = std::array<Complex, 4>;

constexpr double pi = 3.14159265358979323846;
constexpr double port_impedance = 50.0;
constexpr double skin_frequency = 1e9;

// Djordjevic-Sarkar capacitance split into its high-frequency limit and step
struct Dielectric {
    double infinite = 0.0;  // F/m, C at f -> infinity
    double step = 0.0;      // F/m, C(0) - C(infinity)
};

Dielectric dielectric(const Trace& trace);
Complex capacitance(const Trace& trace, const Dielectric& model, double f_hz);
Complex skin_impedance(const Trace& trace, double f_hz);
Complex series_impedance(const Trace& trace, double f_hz);
Complex shunt_admittance(const Trace& trace, double f_hz);

Abcd multiply(const Abcd& left, const Abcd& right);
Abcd line_abcd(const Trace& trace, double f_hz);
Complex s21_from_abcd(const Abcd& m);

}  // namespace truce
