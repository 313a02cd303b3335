// Statistical eye
#include "link.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace truce::model {

namespace {

constexpr int voltage_bins = 4096;
constexpr double settled_tolerance = 1e-5;   // V of ISI left out past the window
constexpr double jitter_reach = 8.0;         // sigma of jitter that the mixture spans
constexpr double noise_reach = 8.5;          // sigma of noise that the kernel spans
constexpr int coarse_per_sigma = 8;

[[noreturn]] void fail(const std::string& what)
{
    throw std::invalid_argument("statistical eye: " + what);
}

double normal_below(double x) { return 0.5 * std::erfc(-x / std::sqrt(2.0)); }

// Edge kinds: after two equal bits, and after a change one UI earlier
constexpr int kinds = 2;

// Cursor values of one phase, oldest bit first, for each kind of edge
struct Cursors {
    std::array<std::vector<double>, kinds> odd;    // S
    std::array<std::vector<double>, kinds> even;   // C
    std::vector<int> offset;                       // bits before the cursor bit
};

class Chain {
public:
    explicit Chain(const BitEdges& edges) : edges_(edges), swing_(edges.high - edges.low)
    {
        const std::size_t length = edges.rise.size();
        const std::array<const std::vector<double>*, kinds> rise = {&edges.rise, &edges.rise_after_fall};
        const std::array<const std::vector<double>*, kinds> fall = {&edges.fall, &edges.fall_after_rise};
        for (int kind = 0; kind < kinds; ++kind) {
            odd_[kind].resize(length);
            even_[kind].resize(length);
            for (std::size_t j = 0; j < length; ++j) {
                odd_[kind][j] = 0.5 * ((*rise[kind])[j] - (*fall[kind])[j]);
                even_[kind][j] = 0.5 * ((*rise[kind])[j] + (*fall[kind])[j]);
            }
        }
    }

    double odd(int kind, long index) const
    {
        if (index < 0)
            return 0.0;
        if (static_cast<std::size_t>(index) >= odd_[kind].size())
            return swing_;
        return odd_[kind][static_cast<std::size_t>(index)];
    }

    double even(int kind, long index) const
    {
        if (index < 0 || static_cast<std::size_t>(index) >= even_[kind].size())
            return 0.0;
        return even_[kind][static_cast<std::size_t>(index)];
    }

    // Cursors of the sample at grid index start of the cursor bit's own record
    Cursors cursors(long start) const
    {
        const long length = static_cast<long>(odd_[0].size());
        const long newest = start > 0 ? -(start / phases_per_ui) : 0;
        long oldest = std::max(0L, (length - start) / phases_per_ui + 1);

        // Drop old bits whose edges have settled
        double tail = 0.0;
        while (oldest > 0) {
            const long index = start + oldest * phases_per_ui;
            for (int kind = 0; kind < kinds; ++kind)
                tail += std::abs(odd(kind, index) - swing_) + std::abs(even(kind, index));
            if (tail > settled_tolerance)
                break;
            --oldest;
        }

        Cursors result;
        for (long k = oldest; k >= newest; --k) {
            const long index = start + k * phases_per_ui;
            for (int kind = 0; kind < kinds; ++kind) {
                result.odd[kind].push_back(odd(kind, index));
                result.even[kind].push_back(even(kind, index));
            }
            result.offset.push_back(static_cast<int>(k));
        }
        return result;
    }

    // Far end of a lone 1 after a run of zeros, grid index from the start of its record
    double lone_one(long index) const
    {
        auto value = [](const std::vector<double>& wave, long i) {
            if (i < 0)
                return 0.0;
            return wave[std::min(static_cast<std::size_t>(i), wave.size() - 1)];
        };
        return value(edges_.rise, index) + value(edges_.fall_after_rise, index - phases_per_ui);
    }

    double swing() const { return swing_; }
    double low() const { return edges_.low; }

private:
    const BitEdges& edges_;
    std::array<std::vector<double>, kinds> odd_;
    std::array<std::vector<double>, kinds> even_;
    double swing_;
};

// States of the chain: the last bit and the one before it, index 2 * last + before
constexpr int states = 4;
int state_of(int last, int before) { return 2 * last + before; }

// Probability mass on a voltage grid, nonzero over [lo, hi]
struct Mass {
    std::vector<double> p;
    int lo = 0;
    int hi = -1;

    void clear()
    {
        for (int i = lo; i <= hi; ++i)
            p[static_cast<std::size_t>(i)] = 0.0;
        lo = 0;
        hi = -1;
    }
};

struct Grid {
    double origin = 0.0;
    double bin = 1.0;
    double volts(double index) const { return origin + index * bin; }
};

// dst += weight * src moved by shift volts, split between neighbouring bins
void add_shifted(Mass& dst, const Mass& src, double shift, double weight, const Grid& grid)
{
    if (src.hi < src.lo)
        return;
    const double position = shift / grid.bin;
    const double whole = std::floor(position);
    const int step = static_cast<int>(whole);
    const double upper = position - whole;
    const double lower = 1.0 - upper;
    const int size = static_cast<int>(dst.p.size());
    const int lo = src.lo + step;
    const int hi = src.hi + step + (upper > 0.0 ? 1 : 0);
    if (lo < 0 || hi >= size)
        fail("the voltage grid is too small for the ISI");
    if (upper > 0.0) {
        for (int i = src.lo; i <= src.hi; ++i) {
            const double mass = weight * src.p[static_cast<std::size_t>(i)];
            dst.p[static_cast<std::size_t>(i + step)] += lower * mass;
            dst.p[static_cast<std::size_t>(i + step + 1)] += upper * mass;
        }
    } else {
        for (int i = src.lo; i <= src.hi; ++i)
            dst.p[static_cast<std::size_t>(i + step)] += weight * src.p[static_cast<std::size_t>(i)];
    }
    if (dst.hi < dst.lo) {
        dst.lo = lo;
        dst.hi = hi;
    } else {
        dst.lo = std::min(dst.lo, lo);
        dst.hi = std::max(dst.hi, hi);
    }
}

// Extend the lowest and highest sample of each state by cursor k. A new bit that
// differs from the last adds the edge of the kind that the bit before gives.
void extend(const Cursors& cursors, std::size_t k, std::array<double, states>& below,
            std::array<double, states>& above)
{
    const double none = std::numeric_limits<double>::infinity();
    std::array<double, states> low_next;
    std::array<double, states> high_next;
    low_next.fill(none);
    high_next.fill(-none);
    for (int last = 0; last < 2; ++last)
        for (int before = 0; before < 2; ++before) {
            const int from = state_of(last, before);
            for (int bit = 0; bit < 2; ++bit) {
                double shift = 0.0;
                if (bit != last) {
                    const int kind = last != before ? 1 : 0;
                    const double sign = bit ? 1.0 : -1.0;
                    shift = sign * cursors.odd[kind][k] + cursors.even[kind][k];
                }
                const int to = state_of(bit, last);
                low_next[to] = std::min(low_next[to], below[from] + shift);
                high_next[to] = std::max(high_next[to], above[from] + shift);
            }
        }
    below = low_next;
    above = high_next;
}

// Settled start of the chain: a run of one value, either bit
std::array<double, states> settled(double low, double swing, double none)
{
    std::array<double, states> start;
    start.fill(none);
    start[state_of(0, 0)] = low;
    start[state_of(1, 1)] = low + swing;
    return start;
}

// Lowest and highest voltage the chain can reach
void reach(const Cursors& cursors, double low, double swing, double& lowest, double& highest)
{
    const double none = std::numeric_limits<double>::infinity();
    std::array<double, states> below = settled(low, swing, none);
    std::array<double, states> above = settled(low, swing, -none);
    for (std::size_t k = 0; k < cursors.offset.size(); ++k)
        extend(cursors, k, below, above);
    for (int state = 0; state < states; ++state) {
        lowest = std::min(lowest, below[state]);
        highest = std::max(highest, above[state]);
    }
}

// Distribution of the sample given the cursor bit, bit by bit from the oldest.
// V. Stojanovic and M. Horowitz, "Modeling and analysis of high-speed links",
// Custom Integrated Circuits Conference 2003, in its statistical analysis,
// convolve one distribution per cursor. Rise and fall differ here (their
// separate step responses as in R. Shi et al., "Efficient and accurate eye
// diagram prediction for high speed signaling", ICCAD 2008), so an edge adds
// x S + |x| C with x = b[m] - b[m-1], S the odd and C the even part of rise and
// fall, and the cursors are not independent. An edge that follows a change one
// UI earlier has responses of its own, so the convolution runs instead as a
// Markov chain on the last two bits.
Mass distribution(const Cursors& cursors, int cursor_bit, double low, double swing, const Grid& grid)
{
    std::array<Mass, states> state;
    std::array<Mass, states> next;
    for (auto* group : {&state, &next})
        for (Mass& mass : *group)
            mass.p.assign(voltage_bins, 0.0);

    // Start from a settled bit, either value
    for (int bit = 0; bit < 2; ++bit) {
        const double position = (low + swing * bit - grid.origin) / grid.bin;
        Mass& target = state[static_cast<std::size_t>(state_of(bit, bit))];
        const int index = static_cast<int>(std::floor(position));
        const double upper = position - index;
        target.p[static_cast<std::size_t>(index)] += 0.5 * (1.0 - upper);
        target.p[static_cast<std::size_t>(index + 1)] += 0.5 * upper;
        target.lo = index;
        target.hi = upper > 0.0 ? index + 1 : index;
    }

    for (std::size_t k = 0; k < cursors.offset.size(); ++k) {
        const bool cursor = cursors.offset[k] == 0;
        for (Mass& mass : next)
            mass.clear();

        // Either bit follows with equal chance, except the cursor bit
        for (int bit = 0; bit < 2; ++bit) {
            if (cursor && bit != cursor_bit)
                continue;
            const double chance = cursor ? 1.0 : 0.5;
            for (int last = 0; last < 2; ++last)
                for (int before = 0; before < 2; ++before) {
                    double shift = 0.0;
                    if (bit != last) {
                        const int kind = last != before ? 1 : 0;
                        shift = (bit ? 1.0 : -1.0) * cursors.odd[kind][k] + cursors.even[kind][k];
                    }
                    add_shifted(next[static_cast<std::size_t>(state_of(bit, last))],
                                state[static_cast<std::size_t>(state_of(last, before))], shift, chance, grid);
                }
        }
        std::swap(state, next);
    }

    Mass total;
    total.p.assign(voltage_bins, 0.0);
    for (const Mass& mass : state)
        add_shifted(total, mass, 0.0, 1.0, grid);
    return total;
}

// Tail of the sample beyond a voltage, with Gaussian noise, on a coarse grid
class Tail {
public:
    Tail(const Mass& mass, const Grid& grid, double sigma)
    {
        const int group = sigma > 0.0
                              ? std::max(1, static_cast<int>(sigma / coarse_per_sigma / grid.bin))
                              : 1;
        step_ = grid.bin * group;
        sigma_ = sigma;

        // Fold the fine mass onto the coarse grid, keeping its mean
        origin_ = grid.volts(mass.lo);
        const int count = (mass.hi - mass.lo) / group + 2;
        mass_.assign(static_cast<std::size_t>(count), 0.0);
        for (int i = mass.lo; i <= mass.hi; ++i) {
            const double position = static_cast<double>(i - mass.lo) / group;
            const auto index = static_cast<std::size_t>(position);
            const double upper = position - static_cast<double>(index);
            const double value = mass.p[static_cast<std::size_t>(i)];
            mass_[index] += (1.0 - upper) * value;
            if (upper > 0.0)
                mass_[index + 1] += upper * value;
        }

        cumulative_.resize(mass_.size());
        double running = 0.0;
        for (std::size_t b = 0; b < mass_.size(); ++b) {
            running += mass_[b];
            cumulative_[b] = running;
        }

        // Noise kernel in coarse steps
        reach_ = sigma > 0.0 ? static_cast<int>(std::ceil(noise_reach * sigma / step_)) : 0;
        kernel_.resize(static_cast<std::size_t>(2 * reach_ + 1));
        for (int d = -reach_; d <= reach_; ++d)
            kernel_[static_cast<std::size_t>(d + reach_)] =
                sigma > 0.0 ? normal_below(d * step_ / sigma) : (d >= 0 ? 1.0 : 0.0);
    }

    // P(sample + noise < v) at coarse point a and P(sample + noise > v)
    double below(int a) const
    {
        const int count = static_cast<int>(mass_.size());
        double sum = total(std::min(a - reach_ - 1, count - 1));
        for (int b = std::max(0, a - reach_); b <= std::min(count - 1, a + reach_); ++b)
            sum += mass_[static_cast<std::size_t>(b)] * kernel_[static_cast<std::size_t>(a - b + reach_)];
        return sum;
    }

    double above(int a) const
    {
        const int count = static_cast<int>(mass_.size());
        double sum = total(count - 1) - total(std::min(a + reach_, count - 1));
        for (int b = std::max(0, a - reach_); b <= std::min(count - 1, a + reach_); ++b)
            sum += mass_[static_cast<std::size_t>(b)] * kernel_[static_cast<std::size_t>(b - a + reach_)];
        return sum;
    }

    // Lowest voltage at which the lower tail reaches the rate
    double lower_quantile(double rate) const
    {
        int a = -reach_ - 1;
        double previous = below(a);
        for (++a;; ++a) {
            if (a > static_cast<int>(mass_.size()) + reach_)
                fail("the lower tail never reaches the rate");
            const double now = below(a);
            if (now >= rate)
                return volts(a - 1) + step_ * fraction(previous, now, rate);
            previous = now;
        }
    }

    // Highest voltage at which the upper tail reaches the rate
    double upper_quantile(double rate) const
    {
        int a = static_cast<int>(mass_.size()) + reach_;
        double previous = above(a);
        for (--a;; --a) {
            if (a < -reach_ - 1)
                fail("the upper tail never reaches the rate");
            const double now = above(a);
            if (now >= rate)
                return volts(a + 1) - step_ * fraction(previous, now, rate);
            previous = now;
        }
    }

    // Exact tails at any voltage
    double below_volts(double v) const
    {
        double sum = 0.0;
        for (std::size_t b = 0; b < mass_.size(); ++b) {
            const double x = volts(static_cast<int>(b));
            sum += mass_[b] * share_below(v - x);
        }
        return sum;
    }

    double above_volts(double v) const
    {
        double sum = 0.0;
        for (std::size_t b = 0; b < mass_.size(); ++b) {
            const double x = volts(static_cast<int>(b));
            sum += mass_[b] * share_below(x - v);
        }
        return sum;
    }

private:
    std::vector<double> mass_;
    std::vector<double> cumulative_;
    std::vector<double> kernel_;
    double origin_ = 0.0;
    double step_ = 1.0;
    double sigma_ = 0.0;
    int reach_ = 0;

    double volts(int a) const { return origin_ + a * step_; }

    // Mass up to and including coarse point b
    double total(int b) const { return b < 0 ? 0.0 : cumulative_[static_cast<std::size_t>(b)]; }

    // Share of the noise below d volts; far out it is 0 or 1 within the floor of the bathtub
    double share_below(double d) const
    {
        if (sigma_ <= 0.0)
            return d > 0.0 ? 1.0 : 0.0;
        const double x = d / sigma_;
        if (x > 15.0)
            return 1.0;
        if (x < -15.0)
            return 0.0;
        return normal_below(x);
    }

    // Share of a step at which the tail crosses the rate, log-linear
    static double fraction(double from, double to, double rate)
    {
        if (from <= 0.0)
            return 1.0;
        return std::clamp(std::log(rate / from) / std::log(to / from), 0.0, 1.0);
    }
};

// Grid index of phase 0: half a UI before the peak of an isolated 1
long phase_origin(const Chain& chain, std::size_t length)
{
    std::size_t peak = 0;
    double peak_value = -std::numeric_limits<double>::infinity();
    for (std::size_t j = 0; j < length; ++j) {
        const double pulse = chain.lone_one(static_cast<long>(j));
        if (pulse > peak_value) {
            peak_value = pulse;
            peak = j;
        }
    }
    return std::max(0L, static_cast<long>(peak) - phases_per_ui / 2);
}

// Extremes of the sample over every pattern with the cursor bit given: the
// peak distortion analysis of B. K. Casper, M. Haycock and R. Mooney, "An
// accurate and efficient analysis method for multi-Gb/s chip-to-chip signaling
// schemes", Symposium on VLSI Circuits 2002, on the same two-state chain
std::array<double, 2> extremes(const Cursors& cursors, int cursor_bit, double low, double swing)
{
    const double none = std::numeric_limits<double>::infinity();
    std::array<double, states> below = settled(low, swing, none);
    std::array<double, states> above = settled(low, swing, -none);
    for (std::size_t k = 0; k < cursors.offset.size(); ++k) {
        extend(cursors, k, below, above);
        if (cursors.offset[k] == 0)
            for (int before = 0; before < 2; ++before) {
                below[static_cast<std::size_t>(state_of(1 - cursor_bit, before))] = none;
                above[static_cast<std::size_t>(state_of(1 - cursor_bit, before))] = -none;
            }
    }
    return {*std::min_element(below.begin(), below.end()), *std::max_element(above.begin(), above.end())};
}

void check_edges(const BitEdges& edges)
{
    const std::size_t length = edges.rise.size();
    if (length < 2 * phases_per_ui || edges.fall.size() != length || edges.rise_after_fall.size() != length ||
        edges.fall_after_rise.size() != length)
        fail("rise and fall must be equal records of at least two UI");
    if (std::abs(edges.step - grid_step) > 1e-6 * grid_step ||
        std::abs(edges.start + unit_interval) > 1e-6 * grid_step)
        fail("the edges are not on the model's grid");
    for (const auto* wave : {&edges.rise, &edges.fall, &edges.rise_after_fall, &edges.fall_after_rise})
        for (double value : *wave)
            if (!std::isfinite(value))
                fail("an edge holds a value that is not finite");
    if (!(edges.high > edges.low))
        fail("a run of ones must settle above a run of zeros");
}

}  // namespace

PeakEye peak_distortion(const BitEdges& edges, double volts_rms, int stride)
{
    if (stride < 1 || stride > phases_per_ui)
        fail("the phase stride must lie within a UI");
    check_edges(edges);
    const Chain chain(edges);
    const long origin = phase_origin(chain, edges.rise.size());
    const double margin = 2.0 * target_q * volts_rms;

    PeakEye result;
    result.height = -std::numeric_limits<double>::infinity();
    for (int i = 0; i < phases_per_ui; i += stride) {
        const Cursors cursors = chain.cursors(origin + i);
        const double one = extremes(cursors, 1, chain.low(), chain.swing())[0];
        const double zero = extremes(cursors, 0, chain.low(), chain.swing())[1];
        if (one - zero - margin > result.height) {
            result.height = one - zero - margin;
            result.phase = i;
        }
    }
    return result;
}

StatEye statistical_eye(const BitEdges& edges, const Noise& noise)
{
    return statistical_eye(edges, noise, 0, phases_per_ui - 1);
}

StatEye statistical_eye(const BitEdges& edges, const Noise& noise, int first, int last)
{
    check_edges(edges);
    if (!(noise.volts_rms >= 0.0) || !(noise.jitter_rms >= 0.0) || !std::isfinite(noise.volts_rms) ||
        !std::isfinite(noise.jitter_rms))
        fail("noise and jitter must be finite and not negative");
    if (first < 0 || last >= phases_per_ui || first > last)
        fail("phases must lie within one UI");

    const Chain chain(edges);
    const long origin = phase_origin(chain, edges.rise.size());

    // Gaussian jitter weights over neighbouring phases
    const int spread =
        noise.jitter_rms > 0.0 ? static_cast<int>(std::ceil(jitter_reach * noise.jitter_rms / grid_step)) : 0;
    std::vector<double> weight(static_cast<std::size_t>(2 * spread + 1));
    double weight_sum = 0.0;
    for (int d = -spread; d <= spread; ++d) {
        const double x = spread > 0 ? d * grid_step / noise.jitter_rms : 0.0;
        weight[static_cast<std::size_t>(d + spread)] = std::exp(-0.5 * x * x);
        weight_sum += weight[static_cast<std::size_t>(d + spread)];
    }
    for (double& w : weight)
        w /= weight_sum;

    // Cursors of every phase the mixture needs, and one grid that holds them all
    const int lowest_phase = first - spread;
    const int count = last - first + 1 + 2 * spread;
    std::vector<Cursors> cursors(static_cast<std::size_t>(count));
    double lowest = std::numeric_limits<double>::infinity();
    double highest = -lowest;
    for (int n = 0; n < count; ++n) {
        cursors[static_cast<std::size_t>(n)] = chain.cursors(origin + lowest_phase + n);
        reach(cursors[static_cast<std::size_t>(n)], chain.low(), chain.swing(), lowest, highest);
    }

    // Each split may widen the span by a bin, so leave a bin a cursor each side
    std::size_t most_cursors = 0;
    for (const Cursors& c : cursors)
        most_cursors = std::max(most_cursors, c.offset.size());
    const int margin = static_cast<int>(most_cursors) + 8;
    if (2 * margin >= voltage_bins / 2)
        fail("too many cursors for the voltage grid");
    Grid grid;
    grid.bin = std::max((highest - lowest) / (voltage_bins - 2 * margin), 1e-9);
    grid.origin = lowest - margin * grid.bin;

    // ISI distributions for a sent 1 and a sent 0 at each phase
    std::array<std::vector<Mass>, 2> given;
    for (int bit = 0; bit < 2; ++bit)
        for (int n = 0; n < count; ++n)
            given[static_cast<std::size_t>(bit)].push_back(
                distribution(cursors[static_cast<std::size_t>(n)], bit, chain.low(), chain.swing(), grid));

    StatEye eye;
    eye.delay = edges.start + static_cast<double>(origin) * grid_step;
    eye.phase.resize(phases_per_ui);
    eye.log10_ber.assign(phases_per_ui, 0.0);
    eye.height.assign(phases_per_ui, 0.0);
    for (int i = 0; i < phases_per_ui; ++i)
        eye.phase[static_cast<std::size_t>(i)] = i * grid_step;

    eye.height_1e12 = -std::numeric_limits<double>::infinity();
    for (int i = first; i <= last; ++i) {
        // Mix the neighbouring phases by the jitter weights, Gaussian jitter of the
        // sampling instant as in Stojanovic and Horowitz
        std::array<Mass, 2> mixed;
        for (int bit = 0; bit < 2; ++bit) {
            Mass& mass = mixed[static_cast<std::size_t>(bit)];
            mass.p.assign(voltage_bins, 0.0);
            for (int d = -spread; d <= spread; ++d)
                add_shifted(mass, given[static_cast<std::size_t>(bit)][static_cast<std::size_t>(i - lowest_phase + d)],
                            0.0, weight[static_cast<std::size_t>(d + spread)], grid);
        }

        // Read the inner eye and the error rate at 0 V
        const Tail one(mixed[1], grid, noise.volts_rms);
        const Tail zero(mixed[0], grid, noise.volts_rms);
        const double height = one.lower_quantile(target_ber) - zero.upper_quantile(target_ber);
        const double ber = 0.5 * (one.below_volts(0.0) + zero.above_volts(0.0));
        eye.height[static_cast<std::size_t>(i)] = height;
        eye.log10_ber[static_cast<std::size_t>(i)] = std::log10(std::max(ber, ber_floor));
        if (height > eye.height_1e12) {
            eye.height_1e12 = height;
            eye.best_phase = i * grid_step;
        }
    }
    return eye;
}

}  // namespace truce::model
