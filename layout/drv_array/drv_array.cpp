// Output array layout

#include <gdstk/gdstk.hpp>

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <ctime>
#include <string>
#include <vector>

#include "current_table.hpp"

using Nm = int64_t;

struct Layer {
    uint32_t number;
    uint32_t type;
};

// SKY130 drawing layers
constexpr Layer nwell{64, 20}, diff{65, 20}, tap{65, 44}, poly{66, 20}, polyres{66, 13},
    licon{66, 44}, li{67, 20}, mcon{67, 44}, met1{68, 20}, via1{68, 44}, met2{69, 20},
    via2{69, 44}, met3{70, 20}, via3{70, 44}, met4{71, 20}, via4{71, 44}, met5{72, 20},
    nsdm{93, 44}, psdm{94, 20}, lvtn{125, 44}, npc{95, 20}, rpm{86, 20};

struct Box {
    Nm x0, y0, x1, y1;
};

Box box(Nm x0, Nm y0, Nm x1, Nm y1) {
    return {std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1)};
}

Box around(Nm x, Nm y, Nm width, Nm height) {
    return box(x - width / 2, y - height / 2, x + width / 2, y + height / 2);
}

Box grow(Box b, Nm d) { return {b.x0 - d, b.y0 - d, b.x1 + d, b.y1 + d}; }

Nm center_x(Box b) { return (b.x0 + b.x1) / 2; }
Nm center_y(Box b) { return (b.y0 + b.y1) / 2; }

// Placement by mirroring about each axis, then shifting
struct Frame {
    Nm dx = 0, dy = 0;
    bool flip_x = false, flip_y = false;

    Nm x(Nm v) const { return (flip_x ? -v : v) + dx; }
    Nm y(Nm v) const { return (flip_y ? -v : v) + dy; }
    Box operator()(Box b) const { return box(x(b.x0), y(b.y0), x(b.x1), y(b.y1)); }
    Frame operator*(const Frame& inner) const {
        return {x(inner.dx), y(inner.dy), flip_x != inner.flip_x, flip_y != inner.flip_y};
    }
};

const Frame top_frame{};

struct Shape {
    Layer layer;
    Box area;
};

struct Pin {
    Layer metal;
    std::string name;
    Box area;
};

std::vector<Shape> shapes;
std::vector<Pin> pins;

void draw(const Frame& f, Layer layer, Box b) { shapes.push_back({layer, f(b)}); }

void pin(const Frame& f, Layer metal, const std::string& name, Box b) {
    pins.push_back({metal, name, f(b)});
}

// Cuts and stacks

constexpr Layer metals[] = {li, met1, met2, met3, met4, met5};
constexpr Layer cut_layers[] = {mcon, via1, via2, via3, via4};
constexpr Nm cut_size[] = {170, 150, 200, 200, 800};
constexpr Nm cut_space[] = {190, 170, 200, 200, 800};
// Landing pad on metal level k between the cut below and the cut above
constexpr Nm landing[] = {0, 0, 370, 500, 1180, 0};

// Cut positions that fit in [from, to], centred
std::vector<Nm> cut_row(Nm from, Nm to, Nm size, Nm space) {
    Nm pitch = size + space;
    if (to - from < size) return {};
    Nm count = (to - from - size) / pitch + 1;
    Nm span = (count - 1) * pitch + size;
    Nm start = from + (to - from - span) / 10 * 5;
    std::vector<Nm> row;
    for (Nm i = 0; i < count; i++) row.push_back(start + i * pitch);
    return row;
}

// Fill an area with cuts between metal level k and k+1, and count them
int cut_array(const Frame& f, int k, Box area) {
    Nm size = cut_size[k];
    int count = 0;
    for (Nm x : cut_row(area.x0, area.x1, size, cut_space[k]))
        for (Nm y : cut_row(area.y0, area.y1, size, cut_space[k])) {
            draw(f, cut_layers[k], box(x, y, x + size, y + size));
            count++;
        }
    return count;
}

// One row of cuts along a strip centred on y, kept `margin` in from its ends
int cut_line(const Frame& f, int k, Nm x0, Nm x1, Nm y, Nm margin) {
    Nm size = cut_size[k];
    return cut_array(f, k, box(x0 + margin, y - size / 2, x1 - margin, y + size / 2));
}

// Stack single cuts from metal level `from` up to level `to` (met1 is level 1)
void stack(const Frame& f, Nm x, Nm y, int from, int to) {
    for (int k = from; k < to; k++) {
        draw(f, cut_layers[k], around(x, y, cut_size[k], cut_size[k]));
        if (k > from) draw(f, metals[k], around(x, y, landing[k], landing[k]));
    }
}

// Transistors

struct Mos {
    Nm width;  // of one finger
    int fingers;
    bool pmos;
    bool low_vt;
};

struct MosPorts {
    std::vector<Box> strips;  // met1 over each source or drain strip, in device order
    Box gate;                 // met1 gate pad
};

constexpr Nm strip_height = 290, finger_pitch = 440;

Nm mos_height(const Mos& m) { return m.fingers * finger_pitch + strip_height; }

// The device frame has the diffusion at x 0..width and y 0..height, fingers along
// x, and the gate bar at x < 0 with its contact below. Ports come in the place frame.
MosPorts draw_mos(const Frame& cell, const Frame& place, const Mos& m) {
    Frame f = cell * place;
    Nm w = m.width, h = mos_height(m);
    MosPorts ports;

    // Diffusion, implant and threshold
    draw(f, diff, box(0, 0, w, h));
    draw(f, m.pmos ? psdm : nsdm, box(-125, -125, w + 125, h + 125));
    if (m.low_vt) draw(f, lvtn, box(-180, -180, w + 180, h + 180));

    // Fingers and gate bar
    for (int k = 0; k < m.fingers; k++) {
        Nm y = k * finger_pitch + strip_height;
        draw(f, poly, box(-500, y, w + 130, y + 150));
    }
    draw(f, poly, box(-500, -470, -170, h - strip_height));

    // Gate contact below the diffusion
    draw(f, licon, box(-420, -420, -250, -250));
    draw(f, npc, box(-520, -520, -150, -150));
    draw(f, li, box(-420, -650, -250, -170));
    draw(f, mcon, box(-420, -420, -250, -250));
    draw(f, met1, box(-465, -900, -205, -190));
    ports.gate = place(box(-465, -900, -205, -190));

    // Source and drain strips
    std::vector<Nm> licons = cut_row(60, w - 60, 170, 170);
    std::vector<Nm> mcons = cut_row(60, w - 60, 170, 190);
    Nm li_x0 = std::min(licons.front() - 80, mcons.front());
    Nm li_x1 = std::max(licons.back() + 170 + 80, mcons.back() + 170);
    for (int k = 0; k <= m.fingers; k++) {
        Nm y = k * finger_pitch;
        for (Nm x : licons) draw(f, licon, box(x, y + 60, x + 170, y + 230));
        for (Nm x : mcons) draw(f, mcon, box(x, y + 60, x + 170, y + 230));
        draw(f, li, box(li_x0, y + 60, li_x1, y + 230));
        draw(f, met1, box(0, y + 15, w, y + 275));
        ports.strips.push_back(place(box(0, y + 15, w, y + 275)));
    }
    return ports;
}

// Substrate and well taps

void tap_strip(const Frame& f, Box area, bool ntap) {
    draw(f, tap, area);
    draw(f, ntap ? nsdm : psdm, grow(area, 125));
    Nm y = center_y(area);
    std::vector<Nm> licons = cut_row(area.x0 + 80, area.x1 - 80, 170, 170);
    std::vector<Nm> mcons = cut_row(area.x0 + 80, area.x1 - 80, 170, 190);
    for (Nm x : licons) draw(f, licon, box(x, y - 85, x + 170, y + 85));
    for (Nm x : mcons) draw(f, mcon, box(x, y - 85, x + 170, y + 85));
    draw(f, li, box(area.x0, y - 85, area.x1, y + 85));
    draw(f, met1, box(area.x0, y - 130, area.x1, y + 130));
}

// Current paths

namespace ct = current_table;
ct::Table table;

// Drawn at 1.1 times their nominal current, a unit's 2.2 mA at trim code 10
constexpr double design_factor = 1.1;

double um(Nm v) { return v * 1e-3; }

Nm height(Box b) { return b.y1 - b.y0; }

// Cut counts of one strip from diffusion up to its top metal
struct StripCuts {
    int mcon = 0, via1 = 0, via2 = 0, via3 = 0;
};

int mcon_count(const Mos& m) { return (int)cut_row(60, m.width - 60, 170, 190).size(); }

// Cell rows, in the cell frame (slot bottom at y = 0, pad axis at x = 0)

constexpr Nm slot_pitch = 10000;
constexpr Nm cell_half_width = 18000;
constexpr Nm tap_y = 300;
constexpr Nm gate_row_y = 1700;
constexpr Nm cascode_y = 3545;
constexpr Nm cascode_x = -5000;
constexpr Nm switch_drain_y = 8300;  // centre of every switch drain strip

// Every switch ends at the same outer x, where its drain plate leaves for the pad tree, so the
// leaves of the tree all see the same wire.
constexpr Nm switch_outer_x = 17500;
constexpr Nm sense_x = -6000;
constexpr Mos sense_switch{12000, 2, false, true};

// Buses on met5 across every slot, centre and width. They stay clear of the drain plates, so both pad
// nets see the same neighbours.
struct Bus {
    const char* name;
    Nm x, width;
};
constexpr Bus bus_vdd{"vdd", -5600, 1600}, bus_vbc{"vbc", -2400, 1600}, bus_sns{"sns", 1600, 3200},
    bus_vss{"vss", 5600, 1600};

// Runner centres, met2
constexpr Nm runner_cen = 975, runner_cg = 2720, runner_cenb = 3155;

// Source bars at both ends of the cascode, their cuts up to the met4 source strap below
// `source_cut_top`, and the common plate on met3 above that
constexpr Nm source_bar_gap = 400, source_bar_width = 1500, source_cut_top = 5300;
constexpr Nm common_band_bottom = source_cut_top + 400;
constexpr Nm common_band_top = switch_drain_y - 565;
constexpr Nm common_upper_bottom = switch_drain_y + 565, common_upper_top = switch_drain_y + 1300;

// Drain plates on met4 over the switches, and the sense plate's foot under the sns bus
constexpr Nm drain_plate_half = 600;
constexpr Nm sense_foot_bottom = switch_drain_y - 1500, sense_foot_top = switch_drain_y + 1300;

struct CellSpec {
    std::string suffix;  // cell number, or "ref"
    Mos cascode;
    Mos switches;  // none for the reference cell
    bool sense;
    double nominal_ma;
};

// Table entries of one cell that the paths of the array reuse
struct CellEntries {
    std::vector<int> drain[2];  // padp, then padn, up to the drain plate
    int drain_plate[2] = {-1, -1};
    std::vector<int> sense;  // up to the sns bus
};

void runner(const Frame& f, Nm y, Nm x0, Nm x1) { draw(f, met2, box(x0 - 160, y - 130, x1 + 160, y + 130)); }

// Met1 stub from a strip up to a runner, with its via
void stub_to_runner(const Frame& f, Box strip, Nm x, Nm y) {
    draw(f, met1, box(x - 130, strip.y0, x + 130, y + 160));
    draw(f, via1, around(x, y, 150, 150));
}

// Drain strip of a switch: cut rows up to a met3 strip and on to the met4 plate above it. The met3
// strip of the smallest switches runs on outwards to reach the layer's minimum area.
StripCuts drain_strip(const Frame& f, Box strip, int outward) {
    Nm y = center_y(strip);
    StripCuts cuts;
    cuts.via1 = cut_line(f, 1, strip.x0, strip.x1, y, 85);
    draw(f, met2, box(strip.x0, y - 150, strip.x1, y + 150));
    cuts.via2 = cut_line(f, 2, strip.x0, strip.x1, y, 85);
    Nm reach = std::max<Nm>(0, 800 - (strip.x1 - strip.x0));
    draw(f, met3, box(strip.x0 - (outward < 0 ? reach : 0), y - 165, strip.x1 + (outward > 0 ? reach : 0), y + 165));
    cuts.via3 = cut_line(f, 3, strip.x0, strip.x1, y, 90);
    return cuts;
}

// Source strip of a switch: a met2 line widened away from the drain, fed from the common plate
// above it by a via2 row kept clear of the drain's met3 strip
StripCuts source_strip(const Frame& f, Box strip, Nm drain_y) {
    Nm y = center_y(strip);
    Nm side = y > drain_y ? 1 : -1;
    StripCuts cuts;
    cuts.via1 = cut_line(f, 1, strip.x0, strip.x1, y, 85);
    draw(f, met2, box(strip.x0, drain_y + side * 290, strip.x1, drain_y + side * 870));
    cuts.via2 = cut_line(f, 2, strip.x0, strip.x1, drain_y + side * 730, 85);
    return cuts;
}

std::string cell_name(const CellSpec& spec) {
    return spec.suffix == "ref" ? std::string("reference cell") : "cell " + spec.suffix;
}

CellEntries draw_cell(const Frame& cell, const CellSpec& spec) {
    bool reference = spec.suffix == "ref";
    std::string enable = reference ? "trim_en" : "cen" + spec.suffix;
    std::string name = cell_name(spec);
    double current = spec.nominal_ma * design_factor;
    CellEntries entries;

    // Substrate tap row on vss, the only ground. A second ground tapping the same
    // substrate would be shorted to it.
    tap_strip(cell, box(-cell_half_width, tap_y, cell_half_width, tap_y + 410), false);
    stack(cell, bus_vss.x, tap_y + 205, 1, 5);

    // Cascode gate circuit: inverter, transmission gate and off switch
    Nm above = gate_row_y + 730;
    MosPorts inverter_p = draw_mos(cell, {-3200, gate_row_y}, {840, 1, true, false});
    MosPorts pass_p = draw_mos(cell, {-1500, above, false, true}, {1000, 1, true, false});
    MosPorts pass_n = draw_mos(cell, {400, gate_row_y}, {1000, 1, false, false});
    MosPorts off_n = draw_mos(cell, {2250, above, false, true}, {420, 1, false, false});
    MosPorts inverter_n = draw_mos(cell, {3550, gate_row_y}, {420, 1, false, false});

    // N-well and its tap to vdd
    draw(cell, nwell, box(-4800, gate_row_y - 180, -320, above + 180));
    tap_strip(cell, box(-4600, gate_row_y, -4000, above), true);

    // Join the gate row's lower strips: vdd, vbc and vss
    Nm lower = gate_row_y + 145;
    draw(cell, met1, box(bus_vdd.x - 200, lower - 130, -2360, lower + 130));
    draw(cell, met1, box(-1500, lower - 130, 1400, lower + 130));
    draw(cell, met1, box(2250, lower - 130, 3970, lower + 130));
    draw(cell, met1, box(2330, tap_y + 75, 2590, lower + 130));
    stack(cell, bus_vdd.x, lower, 1, 5);

    // The vbc strips end short of their bus, so their stack steps over to it on met4
    Nm vbc_x = -1000;
    stack(cell, vbc_x, lower, 1, 4);
    draw(cell, met4, box(bus_vbc.x - 590, lower - 590, vbc_x + 590, lower + 590));
    draw(cell, via4, around(bus_vbc.x, lower, 800, 800));

    // Enable runner under the gate row
    Nm cen_vias[] = {center_x(inverter_p.gate), center_x(pass_n.gate), center_x(inverter_n.gate)};
    for (Nm x : cen_vias) draw(cell, via1, around(x, runner_cen, 150, 150));
    runner(cell, runner_cen, cen_vias[0], cen_vias[2]);
    pin(cell, met2, enable, around(cen_vias[0], runner_cen, 260, 260));

    // Complement and cascode gate runners above the gate row
    Nm gate_x = cascode_x - 335;
    stub_to_runner(cell, inverter_p.strips[1], -2780, runner_cenb);
    stub_to_runner(cell, pass_p.strips[0], -1000, runner_cg);
    stub_to_runner(cell, pass_n.strips[1], 900, runner_cg);
    stub_to_runner(cell, off_n.strips[0], 2460, runner_cg);
    stub_to_runner(cell, inverter_n.strips[1], 3760, runner_cenb);
    draw(cell, via1, around(center_x(pass_p.gate), runner_cenb, 150, 150));
    draw(cell, via1, around(center_x(off_n.gate), runner_cenb, 150, 150));
    runner(cell, runner_cenb, -2780, 3760);
    runner(cell, runner_cg, gate_x, 2460);

    // Cascode, its gate pad stretched down to the runner
    const Mos& cascode = spec.cascode;
    MosPorts cascode_ports = draw_mos(cell, {cascode_x, cascode_y}, cascode);
    draw(cell, met1, box(gate_x - 130, runner_cg - 160, gate_x + 130, cascode_y - 190));
    draw(cell, via1, around(gate_x, runner_cg, 150, 150));

    // Cascode strips: sources out to a met2 bar at each end, drains up a via2 row to the common plate
    Nm w = cascode.width;
    Nm left_bar = cascode_x - source_bar_gap - source_bar_width;
    Nm right_bar = cascode_x + w + source_bar_gap;
    std::vector<Box>& strips = cascode_ports.strips;
    Nm bar_top = source_cut_top;
    double finger_ma = current / cascode.fingers;
    double above_cuts_ma = 0;
    StripCuts source_cuts, drain_cuts;
    int source_inner = 0, source_outer = 0, drain_inner = 0, drain_outer = 0;
    for (size_t k = 0; k < strips.size(); k++) {
        Nm y = center_y(strips[k]);
        bool inner = k > 0 && k + 1 < strips.size();
        if (k % 2 == 0) {
            source_cuts.via1 = cut_line(cell, 1, strips[k].x0, strips[k].x1, y, 85);
            draw(cell, met2, box(left_bar, y - 150, right_bar + source_bar_width, y + 150));
            bar_top = std::max(bar_top, y + 150);
            if (y > source_cut_top) above_cuts_ma += (inner ? 2 : 1) * finger_ma / 2;
            (inner ? source_inner : source_outer)++;
        } else {
            drain_cuts.via1 = cut_line(cell, 1, strips[k].x0, strips[k].x1, y, 85);
            draw(cell, met2, box(strips[k].x0, y - 150, strips[k].x1, y + 150));
            drain_cuts.via2 = cut_line(cell, 2, strips[k].x0, strips[k].x1, y, 85);
            (inner ? drain_inner : drain_outer)++;
        }
    }
    source_cuts.mcon = drain_cuts.mcon = mcon_count(cascode);

    // Source bars and their cuts up to the strap, which carries the src pin
    int bar_via2 = 0, bar_via3 = 0;
    for (Nm x0 : {left_bar, right_bar}) {
        Box bar = box(x0, cascode_y - 5, x0 + source_bar_width, bar_top);
        Box cuts = box(x0, cascode_y - 5, x0 + source_bar_width, source_cut_top);
        draw(cell, met2, bar);
        bar_via2 = cut_array(cell, 2, grow(cuts, -85));
        draw(cell, met3, cuts);
        bar_via3 = cut_array(cell, 3, grow(cuts, -90));
    }
    Box source_strap = box(left_bar, cascode_y - 5, right_bar + source_bar_width, source_cut_top);
    draw(cell, met4, source_strap);
    pin(cell, met4, "src" + spec.suffix, around(cascode_x + w / 2, center_y(source_strap), 600, 600));

    // Common plate over the cascode, on to the switch row. The reference cell's is its ref pin.
    Box over_cascode = box(cascode_x + 20, cascode_y, cascode_x + w - 20, reference ? bar_top : common_band_top);
    draw(cell, met3, over_cascode);

    // Source and common entries of the cell
    std::string cascode_name = name + " cascode";
    double strap_length = um(w / 2 + source_bar_gap + source_bar_width / 2);
    std::vector<int> source_path = {
        table.wire(name + " src strap, pin to each bar", ct::met4, current / 2, um(height(source_strap)),
                   strap_length, false, 2),
        table.cuts(name + " source bar via3", ct::via3, current / 2, bar_via3, 2),
        table.cuts(name + " source bar via2", ct::via2, current / 2, bar_via2, 2)};
    if (above_cuts_ma > 0)
        table.wire(name + " source bar above its cuts", ct::met2, above_cuts_ma, um(source_bar_width),
                   um(bar_top - source_cut_top), false, 2);
    for (int inner : {1, 0}) {
        int copies = inner ? source_inner : source_outer;
        if (copies == 0) continue;
        double strip_ma = (inner ? 2 : 1) * finger_ma;
        std::string strip = cascode_name + (inner ? " inner" : " outer") + " source strip";
        std::vector<int> halves = table.parallel(strip + ", each half", {&ct::met1, &ct::met2}, {0.26, 0.30},
                                                 strip_ma / 2, um(w) / 2, true, 2 * copies);
        int via1 = table.cuts(strip + " via1", ct::via1, strip_ma, source_cuts.via1, copies);
        int mcon = table.cuts(strip + " mcon", ct::mcon, strip_ma, source_cuts.mcon, copies);
        if (inner || source_inner == 0) {
            source_path.insert(source_path.end(), {halves.back(), via1, mcon});
            table.path("source pin to cascode", name, source_path);
        }
    }
    std::vector<int> common_path;
    for (int inner : {1, 0}) {
        int copies = inner ? drain_inner : drain_outer;
        if (copies == 0) continue;
        double strip_ma = (inner ? 2 : 1) * finger_ma;
        std::string strip = cascode_name + (inner ? " inner" : " outer") + " drain strip";
        int mcon = table.cuts(strip + " mcon", ct::mcon, strip_ma, drain_cuts.mcon, copies);
        int via1 = table.cuts(strip + " via1", ct::via1, strip_ma, drain_cuts.via1, copies);
        int via2 = table.cuts(strip + " via2", ct::via2, strip_ma, drain_cuts.via2, copies);
        if (drain_cuts.via2 > 0)
            table.parallel(strip + " between via2 cuts", {&ct::met1, &ct::met2}, {0.26, 0.30},
                           strip_ma / drain_cuts.via2, um(cut_size[2] + cut_space[2]), false, copies);
        if (common_path.empty()) common_path = {mcon, via1, via2};
    }
    if (reference) {
        pin(cell, met3, "ref", around(cascode_x + w / 2, center_y(over_cascode), 600, 600));
        common_path.push_back(table.wire(name + " ref plate, strips to pin", ct::met3, current, um(w),
                                         um(height(over_cascode)) / 2));
        table.path("reference cascode to ref pin", name, common_path);
        return entries;
    }
    draw(cell, met3, box(-switch_outer_x, common_band_bottom, switch_outer_x, common_band_top));

    // Switch pair, mirror images about the pad axis so both pads see the same wiring
    const Mos& sw = spec.switches;
    Nm top_y = sw.fingers == 2 ? switch_drain_y + 585 : switch_drain_y + 145;
    Nm inner_x = switch_outer_x - sw.width;
    MosPorts switches[2] = {draw_mos(cell, {-inner_x, top_y, true, true}, sw),
                            draw_mos(cell, {inner_x, top_y, false, true}, sw)};
    pin(cell, met1, "gp" + spec.suffix, switches[0].gate);
    pin(cell, met1, "gn" + spec.suffix, switches[1].gate);
    size_t drain_index = sw.fingers == 2 ? 1 : 0;

    // Sense switch between them, its drain plate on met4 and its foot under the sns bus
    MosPorts sense;
    if (spec.sense) {
        sense = draw_mos(cell, {sense_x, switch_drain_y + 585, false, true}, sense_switch);
        pin(cell, met1, "sense" + spec.suffix, sense.gate);
    }

    // Upper common plate over the switch row, tied to the band below between the drain strips
    if (sw.fingers == 2) draw(cell, met3, box(-switch_outer_x, common_upper_bottom, switch_outer_x, common_upper_top));
    Nm link_reach = inner_x - 400;
    Nm link_width = 2 * link_reach;
    if (spec.sense) {
        link_width = link_reach - (-sense_x + 400);
        for (int side : {-1, 1})
            draw(cell, met3, box(side * (-sense_x + 400), common_band_top, side * link_reach, common_upper_bottom));
    } else {
        draw(cell, met3, box(-link_reach, common_band_top, link_reach, common_upper_bottom));
    }

    // Drains and sources of both switches
    StripCuts switch_drain, switch_source;
    for (int side = 0; side < 2; side++) {
        std::vector<Box>& device = switches[side].strips;
        for (size_t k = 0; k < device.size(); k++) {
            if (k == drain_index)
                switch_drain = drain_strip(cell, device[k], side ? 1 : -1);
            else
                switch_source = source_strip(cell, device[k], switch_drain_y);
        }
        Nm outer = side ? switch_outer_x : -switch_outer_x;
        Nm plate_inner = side ? inner_x - 200 : -inner_x + 200;
        draw(cell, met4, box(plate_inner, switch_drain_y - drain_plate_half, outer, switch_drain_y + drain_plate_half));
    }
    switch_drain.mcon = switch_source.mcon = mcon_count(sw);

    // Sense drain and sources
    StripCuts sense_drain, sense_source;
    int sense_via4 = 0;
    Nm foot_x0 = bus_sns.x - bus_sns.width / 2, foot_x1 = bus_sns.x + bus_sns.width / 2;
    if (spec.sense) {
        for (size_t k = 0; k < sense.strips.size(); k++) {
            if (k == 1)
                sense_drain = drain_strip(cell, sense.strips[k], 1);
            else
                sense_source = source_strip(cell, sense.strips[k], switch_drain_y);
        }
        draw(cell, met4, box(sense_x - 200, switch_drain_y - drain_plate_half, -sense_x + 200,
                             switch_drain_y + drain_plate_half));
        Box foot = box(foot_x0, sense_foot_bottom, foot_x1, sense_foot_top);
        draw(cell, met4, foot);
        sense_via4 = cut_array(cell, 4, box(foot.x0 + 310, foot.y0 + 190, foot.x1 - 310, foot.y1 - 190));
        sense_drain.mcon = sense_source.mcon = mcon_count(sense_switch);
    }

    // Common entries, with all current into one switch
    double source_ma = sw.fingers == 2 ? current / 2 : current;
    double switch_length = um(sw.width);
    double band = um(common_band_top - common_band_bottom);
    double upper = um(common_upper_top - common_upper_bottom);
    std::string row = name + " switch";
    common_path.push_back(table.wire(name + " common plate, cascode to switch", ct::met3, current, band,
                                     um(inner_x - (cascode_x + w / 2))));
    std::vector<int> lower_group = table.parallel(row + " lower source line", {&ct::met1, &ct::met2, &ct::met3},
                                                  {0.26, 0.58, band}, source_ma, switch_length, true, 2);
    std::vector<int> source_cuts_path = {
        table.cuts(row + " source line via2", ct::via2, source_ma, switch_source.via2, 2 * sw.fingers),
        table.cuts(row + " source strip via1", ct::via1, source_ma, switch_source.via1, 2 * sw.fingers),
        table.cuts(row + " source strip mcon", ct::mcon, source_ma, switch_source.mcon, 2 * sw.fingers)};
    if (sw.fingers == 2) {
        table.wire(name + " common link to the upper plate", ct::met3, source_ma, um(link_width),
                   um(common_upper_bottom - common_band_top));
        table.parallel(row + " upper source line", {&ct::met1, &ct::met2, &ct::met3}, {0.26, 0.58, upper},
                       source_ma, switch_length, true, 2);
    }
    common_path.push_back(lower_group.back());
    common_path.insert(common_path.end(), source_cuts_path.begin(), source_cuts_path.end());
    table.path("cascode to switch source", name, common_path);

    // Drain entries, up to the plate's outer end
    for (int side = 0; side < 2; side++) {
        std::string drain = name + (side ? " padn" : " padp") + " switch drain";
        entries.drain[side] = {table.cuts(drain + " mcon", ct::mcon, current, switch_drain.mcon),
                               table.cuts(drain + " via1", ct::via1, current, switch_drain.via1),
                               table.cuts(drain + " via2", ct::via2, current, switch_drain.via2),
                               table.cuts(drain + " via3", ct::via3, current, switch_drain.via3)};
        std::vector<int> group = table.parallel(drain + " strip and plate", {&ct::met1, &ct::met2, &ct::met3, &ct::met4},
                                                {0.26, 0.30, 0.33, um(2 * drain_plate_half)}, current,
                                                switch_length, true);
        entries.drain_plate[side] = group.back();
    }

    // Sense entries, in trim, with the unit's current through the sense switch
    if (spec.sense) {
        std::string sense_row = name + " sense switch";
        std::vector<int> sense_common = {common_path[0], common_path[1], common_path[2]};
        sense_common.push_back(table.parallel(sense_row + " lower source line", {&ct::met1, &ct::met2, &ct::met3},
                                              {0.26, 0.58, band}, current / 2, um(sense_switch.width), true).back());
        table.wire(name + " common link to the upper plate over the sense switch", ct::met3, current / 2,
                   um(link_width), um(common_upper_bottom - common_band_top), false, 2);
        table.parallel(sense_row + " upper source line", {&ct::met1, &ct::met2, &ct::met3}, {0.26, 0.58, upper},
                       current / 2, um(sense_switch.width), true);
        sense_common.push_back(table.cuts(sense_row + " source line via2", ct::via2, current / 2, sense_source.via2, 2));
        sense_common.push_back(table.cuts(sense_row + " source strip via1", ct::via1, current / 2, sense_source.via1, 2));
        sense_common.push_back(table.cuts(sense_row + " source strip mcon", ct::mcon, current / 2, sense_source.mcon, 2));
        table.path("cascode to sense source", name, sense_common);

        // The drain plate gathers the strip towards the foot, most of it from the far end
        double far_um = um(bus_sns.x - sense_x);
        double far_ma = current * far_um / um(-2 * sense_x);
        entries.sense = {table.cuts(sense_row + " drain mcon", ct::mcon, current, sense_drain.mcon),
                         table.cuts(sense_row + " drain via1", ct::via1, current, sense_drain.via1),
                         table.cuts(sense_row + " drain via2", ct::via2, current, sense_drain.via2),
                         table.cuts(sense_row + " drain via3", ct::via3, current, sense_drain.via3),
                         table.parallel(sense_row + " drain strip and plate to the foot",
                                        {&ct::met1, &ct::met2, &ct::met3, &ct::met4},
                                        {0.26, 0.30, 0.33, um(2 * drain_plate_half)}, far_ma, far_um, true)
                             .back(),
                         table.cuts(sense_row + " foot via4", ct::via4, current, sense_via4)};
    }
    return entries;
}

// Array

constexpr Nm gap = 22000;       // between slots 7 and 8, holds the terminations
constexpr int first_slot = 1;   // reference cell
constexpr int last_slot = 13;

// Cells by slot of the pad tree. Units and fine cells are spread so that the two halves of every
// node carry nearly the same current, which keeps the drops of the units equal.
constexpr int slot_cells[16] = {-1, -1, 0, 1, 2, 10, 3, 11, 4, 9, 7, 8, 5, 6, -1, -1};

Nm slot_bottom(int slot) { return (slot - first_slot) * slot_pitch + (slot >= 8 ? gap : 0); }

// Slots above the gap are mirrored, so the switch rows of both halves face the pads
Frame slot_frame(int slot) {
    if (slot < 8) return {0, slot_bottom(slot)};
    return {0, slot_bottom(slot) + slot_pitch, false, true};
}

Nm drain_y(int slot) { return slot_frame(slot).y(switch_drain_y); }

constexpr Nm pad_y = slot_pitch * 7 + gap / 2;  // equal to the mean of all drain rows

// Pad tree tracks on met4, root first. Every level has its own track, 600 nm from the next.
constexpr Nm track_width[] = {10000, 4000, 3000, 2000};
constexpr Nm track_gap = 600;

Nm track_x(int level) {
    Nm x = switch_outer_x;
    for (int inner = 3; inner >= level; inner--) x += track_gap + track_width[inner];
    return x - track_width[level] / 2;
}

std::vector<CellSpec> specs;
std::vector<CellEntries> cell_entries;

bool holds_cell(int first, int count) {
    for (int s = first; s < first + count; s++)
        if (slot_cells[s] >= 0) return true;
    return false;
}

double branch_ma(int first, int count) {
    double sum = 0;
    for (int s = first; s < first + count; s++)
        if (slot_cells[s] >= 0) sum += specs[slot_cells[s]].nominal_ma * design_factor;
    return sum;
}

Nm node_y(int first, int count) {
    Nm sum = 0;
    for (int s = first; s < first + count; s++) sum += drain_y(s);
    return sum / count;
}

// Each node sits at the mean height of its slots and each level has its own track,
// so every leaf lies the same length of wire from the root and the cells switch together.
// Returns, for every slot under the node, the tree's entries from that slot up to the node.
std::vector<std::vector<int>> draw_branch(int side, int level, int first, int count) {
    std::vector<std::vector<int>> up(16);
    const char* pad = side < 0 ? "padp" : "padn";
    Nm x = side * track_x(level), w = track_width[level];
    Nm y = node_y(first, count);
    for (int half = 0; half < 2; half++) {
        int child = first + half * count / 2;
        if (!holds_cell(child, count / 2)) continue;
        Nm child_y = node_y(child, count / 2);
        double ma = branch_ma(child, count / 2);
        Nm reach = track_width[std::max(level - 1, 0)] / 2;
        draw(top_frame, met4, box(x - w / 2, std::min(y, child_y) - reach, x + w / 2, std::max(y, child_y) + reach));
        char name[120];
        if (count == 2)
            std::snprintf(name, sizeof name, "%s tree level %d, slot %d", pad, level, child);
        else
            std::snprintf(name, sizeof name, "%s tree level %d, slots %d to %d", pad, level, child, child + count / 2 - 1);
        int segment = table.wire(name + std::string(" track"), ct::met4, ma, um(w), um(std::abs(child_y - y)));

        // Leaf: the cell's drain plate runs on to this track
        if (count == 2) {
            Nm plate_end = side * switch_outer_x;
            draw(top_frame, met4, box(plate_end, child_y - drain_plate_half, x, child_y + drain_plate_half));
            int stub = table.wire(name + std::string(" stub from the drain plate"), ct::met4, ma,
                                  um(2 * drain_plate_half), um(std::abs(x - plate_end)));
            up[child] = {stub, segment};
            continue;
        }

        // Stub over to the next track in, as wide as this one
        Nm inner = side * track_x(level + 1);
        Nm reach_inner = w / 2;
        draw(top_frame, met4, box(inner, child_y - reach_inner, x, child_y + reach_inner));
        int stub = table.wire(name + std::string(" stub"), ct::met4, ma, um(2 * reach_inner), um(std::abs(x - inner)));
        std::vector<std::vector<int>> below = draw_branch(side, level + 1, child, count / 2);
        for (int s = child; s < child + count / 2; s++) {
            if (below[s].empty()) continue;
            up[s] = below[s];
            up[s].push_back(stub);
            up[s].push_back(segment);
        }
    }
    return up;
}

// Termination strip (res_high_po, 5.73 um wide and 2.25 um long), pad head at y = 0
constexpr Nm strip_width = 5730, head_length = 2080, body_length = 2250;
constexpr Nm strip_length = 2 * head_length + body_length;

void strip_head(const Frame& f) {
    for (int i = 0; i < 8; i++) draw(f, licon, box(285 + i * 710, 80, 475 + i * 710, head_length));
    for (int i = 0; i < 16; i++)
        for (int j = 0; j < 6; j++) draw(f, mcon, box(80 + i * 360, 95 + j * 360, 250 + i * 360, 265 + j * 360));
    draw(f, li, box(0, 0, strip_width, head_length + 80));
    draw(f, met1, box(20, 60, strip_width - 20, head_length + 25));
}

void draw_strip(const Frame& f) {
    draw(f, poly, box(0, 0, strip_width, strip_length));
    draw(f, polyres, box(0, head_length, strip_width, head_length + body_length));
    draw(f, rpm, grow(box(0, 0, strip_width, strip_length), 200));
    draw(f, psdm, grow(box(0, 0, strip_width, strip_length), 200));
    draw(f, npc, grow(box(0, 0, strip_width, strip_length), 95));
    strip_head(f);
    strip_head(f * Frame{0, strip_length, false, true});
}

// Via stack from a head's met1 up to the met4 strap over it
StripCuts head_stack(Box head) {
    StripCuts cuts;
    cuts.mcon = 16 * 6;
    cuts.via1 = cut_array(top_frame, 1, grow(head, -85));
    draw(top_frame, met2, head);
    cuts.via2 = cut_array(top_frame, 2, grow(head, -85));
    draw(top_frame, met3, head);
    cuts.via3 = cut_array(top_frame, 3, grow(head, -90));
    return cuts;
}

// Four strips a side in two columns, with the pad heads near the root row under a met4 pad strap
// and the vdd heads at the outer ends under met4 vdd straps with their own pins
constexpr Nm strip_columns[] = {3500, 10730};
constexpr Nm strip_offset = 3000;  // from the root row to each pad head
constexpr Nm pad_strap_half = strip_offset + head_length;
constexpr Nm vdd_strap_near = strip_offset + strip_length - head_length, vdd_strap_far = vdd_strap_near + 2770;
constexpr Nm vdd_pin_x = (strip_columns[0] + strip_width + strip_columns[1]) / 2;

// Vdd straps of one side, each a piece of its own with its own pin. The level above joins every
// vdd pin, so the straps need no tie to the vdd bus of the gate circuits.
void draw_vdd_straps(int side) {
    Nm outer = strip_columns[1] + strip_width + 200;
    for (int end : {-1, 1}) {
        Box strap = box(side * (strip_columns[0] - 200), pad_y + end * vdd_strap_near, side * outer,
                        pad_y + end * vdd_strap_far);
        draw(top_frame, met4, strap);
        pin(top_frame, met4, "vdd", around(side * vdd_pin_x, center_y(strap), 1200, 2400));
    }
}

// Both paths of every strip go into the table
void draw_terminations(int side, int pad_pin_via4) {
    const char* pad = side < 0 ? "padp" : "padn";
    double total_ma = branch_ma(0, 16);
    double strip_ma = total_ma / 4;
    Nm root_x = side * track_x(0);
    Nm root_inner = root_x - side * track_width[0] / 2;
    Box strap = box(side * (strip_columns[0] - 200), pad_y - pad_strap_half, root_inner, pad_y + pad_strap_half);
    draw(top_frame, met4, strap);
    double strap_height = um(height(strap));

    // Pad strap, from the inner column past the outer one to the root
    Nm inner_center = strip_columns[0] + strip_width / 2, outer_center = strip_columns[1] + strip_width / 2;
    std::string name = std::string(pad) + " termination";
    int strap_inner = table.wire(name + " pad strap, inner to outer column", ct::met4, 2 * strip_ma, strap_height,
                                 um(outer_center - inner_center));
    int strap_outer = table.wire(name + " pad strap, outer column to root", ct::met4, 4 * strip_ma, strap_height,
                                 um(std::abs(root_inner - side * outer_center)));

    for (int column = 0; column < 2; column++) {
        Nm x0 = side > 0 ? strip_columns[column] : -strip_columns[column] - strip_width;
        for (int end : {-1, 1}) {
            Frame frame = end > 0 ? Frame{x0, pad_y + strip_offset} : Frame{x0, pad_y - strip_offset, false, true};
            draw_strip(frame);

            // Stacks from both heads, met1 of each head as drawn by strip_head
            Box pad_head = frame(box(20, 60, strip_width - 20, head_length + 25));
            Box vdd_head = frame(box(20, strip_length - head_length - 25, strip_width - 20, strip_length - 60));
            StripCuts pad_cuts = head_stack(pad_head), vdd_cuts = head_stack(vdd_head);

            char label[80];
            std::snprintf(label, sizeof label, "%s %s column, %s strip", name.c_str(), column ? "outer" : "inner",
                          end > 0 ? "upper" : "lower");
            std::string strip = label;
            int vdd_strap = table.wire(strip + " vdd strap, pin to head", ct::met4, strip_ma,
                                       um(vdd_strap_far - vdd_strap_near),
                                       um(std::abs(center_x(vdd_head) - side * vdd_pin_x)));
            table.path("vdd pin to termination", strip,
                       {vdd_strap, table.cuts(strip + " vdd head via3", ct::via3, strip_ma, vdd_cuts.via3),
                        table.cuts(strip + " vdd head via2", ct::via2, strip_ma, vdd_cuts.via2),
                        table.cuts(strip + " vdd head via1", ct::via1, strip_ma, vdd_cuts.via1),
                        table.cuts(strip + " vdd head mcon", ct::mcon, strip_ma, vdd_cuts.mcon)});
            std::vector<int> pad_path = {table.cuts(strip + " pad head mcon", ct::mcon, strip_ma, pad_cuts.mcon),
                                         table.cuts(strip + " pad head via1", ct::via1, strip_ma, pad_cuts.via1),
                                         table.cuts(strip + " pad head via2", ct::via2, strip_ma, pad_cuts.via2),
                                         table.cuts(strip + " pad head via3", ct::via3, strip_ma, pad_cuts.via3)};
            if (column == 0) pad_path.push_back(strap_inner);
            pad_path.push_back(strap_outer);
            pad_path.push_back(pad_pin_via4);
            table.path("termination to pad pin", strip, pad_path);
        }
    }
}

// Pad pin on met5 over the root, with the cuts down to it
constexpr Nm pad_pin_height = 11000;

int draw_pad_pin(int side) {
    Nm root_x = side * track_x(0);
    Box area = around(root_x, pad_y, track_width[0], pad_pin_height);
    draw(top_frame, met4, area);
    int cuts = cut_array(top_frame, 4, grow(area, -310));
    draw(top_frame, met5, area);
    pin(top_frame, met5, side < 0 ? "padp" : "padn", area);
    return table.cuts(std::string(side < 0 ? "padp" : "padn") + " pin via4, whole side's current", ct::via4,
                      branch_ma(0, 16), cuts);
}

// Finger widths and counts of the schematic's cascodes and switches
std::vector<CellSpec> cell_specs() {
    std::vector<CellSpec> cells;
    for (int i = 0; i < 7; i++)
        cells.push_back({std::to_string(i), {10000, 6, false, false}, {10000, 2, false, true}, true, 2.0});
    cells.push_back({"7", {10000, 3, false, false}, {5000, 2, false, true}, false, 1.0});
    cells.push_back({"8", {7500, 2, false, false}, {2500, 2, false, true}, false, 0.5});
    cells.push_back({"9", {7500, 1, false, false}, {2500, 1, false, true}, false, 0.25});
    cells.push_back({"10", {5000, 1, false, false}, {1250, 1, false, true}, false, 0.125});
    cells.push_back({"11", {2500, 1, false, false}, {625, 1, false, true}, false, 0.0625});
    return cells;
}

int write(const char* path) {
    gdstk::Library library = {};
    library.init("truce", 1e-6, 1e-9);
    gdstk::Cell* cell = (gdstk::Cell*)gdstk::allocate_clear(sizeof(gdstk::Cell));
    cell->init("drv_array");
    library.cell_array.append(cell);

    // Check the 5 nm grid before writing
    for (const Shape& s : shapes) {
        const Box& b = s.area;
        if (b.x0 % 5 || b.y0 % 5 || b.x1 % 5 || b.y1 % 5) {
            std::fprintf(stderr, "drv_array: shape on layer %u/%u off the 5 nm grid at (%lld, %lld)\n",
                         s.layer.number, s.layer.type, (long long)b.x0, (long long)b.y0);
            return 1;
        }
        gdstk::Polygon* polygon = (gdstk::Polygon*)gdstk::allocate_clear(sizeof(gdstk::Polygon));
        *polygon = gdstk::rectangle(gdstk::Vec2{b.x0 * 1e-3, b.y0 * 1e-3}, gdstk::Vec2{b.x1 * 1e-3, b.y1 * 1e-3},
                                    gdstk::make_tag(s.layer.number, s.layer.type));
        cell->polygon_array.append(polygon);
    }

    // Pins: a pin shape and its text on the metal's pin purpose
    for (const Pin& p : pins) {
        const Box& b = p.area;
        gdstk::Polygon* polygon = (gdstk::Polygon*)gdstk::allocate_clear(sizeof(gdstk::Polygon));
        *polygon = gdstk::rectangle(gdstk::Vec2{b.x0 * 1e-3, b.y0 * 1e-3}, gdstk::Vec2{b.x1 * 1e-3, b.y1 * 1e-3},
                                    gdstk::make_tag(p.metal.number, 16));
        cell->polygon_array.append(polygon);
        gdstk::Label* label = (gdstk::Label*)gdstk::allocate_clear(sizeof(gdstk::Label));
        label->init(p.name.c_str());
        label->origin = gdstk::Vec2{center_x(b) * 1e-3, center_y(b) * 1e-3};
        label->anchor = gdstk::Anchor::O;
        label->tag = gdstk::make_tag(p.metal.number, 16);
        cell->label_array.append(label);
    }

    // Fixed time stamp, so the same program writes the same file
    std::tm stamp = {};
    stamp.tm_year = 100;
    stamp.tm_mday = 1;
    gdstk::ErrorCode error = library.write_gds(path, 0, &stamp);
    library.free_all();
    return error == gdstk::ErrorCode::NoError ? 0 : 1;
}

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: %s OUTPUT.gds TABLE.txt\n", argv[0]);
        return 2;
    }

    // Draw the reference cell and the twelve cells
    std::printf("drv_array: drawing cells\n");
    specs = cell_specs();
    draw_cell(slot_frame(first_slot), {"ref", {10000, 6, false, false}, {}, false, 2.03});
    cell_entries.resize(specs.size());
    for (int slot = 0; slot < 16; slot++)
        if (slot_cells[slot] >= 0) cell_entries[slot_cells[slot]] = draw_cell(slot_frame(slot), specs[slot_cells[slot]]);

    // Draw the buses across every slot, past the tap rows at both ends, with their pins at the bottom
    Nm bottom = slot_bottom(first_slot), top = slot_bottom(last_slot) + slot_pitch;
    for (Bus bus : {bus_vdd, bus_vbc, bus_sns, bus_vss}) {
        draw(top_frame, met5, box(bus.x - bus.width / 2, bottom - 500, bus.x + bus.width / 2, top + 500));
        pin(top_frame, met5, bus.name, around(bus.x, bottom + 1000, bus.width, 1600));
    }

    // Draw the pad trees, pad pins and terminations, padp to the left of the axis
    std::printf("drv_array: drawing pad trees and terminations\n");
    for (int side : {-1, 1}) {
        int pad_pin_via4 = draw_pad_pin(side);
        std::vector<std::vector<int>> tree = draw_branch(side, 0, 0, 16);
        draw_terminations(side, pad_pin_via4);
        draw_vdd_straps(side);
        for (int slot = 0; slot < 16; slot++) {
            int index = slot_cells[slot];
            if (index < 0) continue;
            const CellEntries& cell = cell_entries[index];
            std::vector<int> path = cell.drain[side > 0];
            path.push_back(cell.drain_plate[side > 0]);
            path.insert(path.end(), tree[slot].begin(), tree[slot].end());
            path.push_back(pad_pin_via4);
            table.path(specs[index].sense ? "unit drain to pad pin" : "fine-cell drain to pad pin",
                       cell_name(specs[index]) + (side < 0 ? " padp" : " padn"), path);
        }
    }

    // Sense paths, down the sns bus to its pin
    for (int slot = 0; slot < 16; slot++) {
        int index = slot_cells[slot];
        if (index < 0 || !specs[index].sense) continue;
        std::vector<int> path = cell_entries[index].sense;
        path.push_back(table.wire("sns bus, " + cell_name(specs[index]) + " to the pin", ct::met5,
                                  specs[index].nominal_ma * design_factor, um(bus_sns.width),
                                  um(std::abs(drain_y(slot) - (bottom + 1000)))));
        table.path("sense drain to sns pin", cell_name(specs[index]), path);
    }

    // Print the table, and keep it beside the layout
    table.limit_drop("vdd pin to termination", 10);
    table.limit_drop("unit drain to pad pin", 10);
    table.limit_drop("fine-cell drain to pad pin", 10);
    table.limit_spread("unit drain to pad pin", 2);
    std::printf("drv_array: currents at 125 C, kit limits times %.3f\n", ct::derating_125c);
    table.print(stdout);
    FILE* out = std::fopen(argv[2], "w");
    if (!out) {
        std::fprintf(stderr, "drv_array: cannot write %s\n", argv[2]);
        return 1;
    }
    std::fprintf(out, "Currents at 125 C, kit limits times %.3f\n\n", ct::derating_125c);
    table.print(out);
    std::fclose(out);

    // Refuse a layout with any wire or via over its limit
    std::vector<std::string> failures = table.failures();
    if (!failures.empty()) {
        for (const std::string& failure : failures) std::fprintf(stderr, "drv_array: %s\n", failure.c_str());
        std::remove(argv[1]);
        return 1;
    }

    std::printf("drv_array: writing %s (%zu shapes, %zu pins)\n", argv[1], shapes.size(), pins.size());
    return write(argv[1]);
}
