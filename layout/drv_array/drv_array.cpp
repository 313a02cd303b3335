// Output array layout

#include <gdstk/gdstk.hpp>

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <ctime>
#include <string>
#include <vector>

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
    Nm count = std::max<Nm>(1, (to - from - size) / pitch + 1);
    Nm span = (count - 1) * pitch + size;
    Nm start = from + (to - from - span) / 10 * 5;
    std::vector<Nm> row;
    for (Nm i = 0; i < count; i++) row.push_back(start + i * pitch);
    return row;
}

// Fill an area with cuts between metal level k and k+1
void cut_array(const Frame& f, int k, Box area) {
    Nm size = cut_size[k];
    for (Nm x : cut_row(area.x0, area.x1, size, cut_space[k]))
        for (Nm y : cut_row(area.y0, area.y1, size, cut_space[k]))
            draw(f, cut_layers[k], box(x, y, x + size, y + size));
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

// Cell rows, in the cell frame (slot bottom at y = 0, pad axis at x = 0)

constexpr Nm slot_pitch = 10000;
constexpr Nm cell_half_width = 18000;
constexpr Nm tap_y = 300;
constexpr Nm gate_row_y = 1700;
constexpr Nm cascode_y = 3545;
constexpr Nm cascode_x = -5000;
constexpr Nm switch_drain_y = 8060;  // centre of every switch drain strip

// Every switch ends at the same outer x with its drain via there, so the leaf stubs
// of the pad tree all have the same length.
constexpr Nm switch_outer_x = 17500;
constexpr Nm drain_via_x = 17200;
constexpr Nm sense_x = -6000;

// Bus centres over the cell, met3
constexpr Nm bus_vdd = -2700, bus_vbc = -900, bus_sns = 900, bus_vss = 2700, bus_width = 600;

// Runner centres, met2
constexpr Nm runner_cen = 975, runner_cg = 2720, runner_cenb = 3155;

struct CellSpec {
    std::string suffix;  // cell number, or "ref"
    Mos cascode;
    Mos switches;  // none for the reference cell
    bool sense;
};

void runner(const Frame& f, Nm y, Nm x0, Nm x1) { draw(f, met2, box(x0 - 160, y - 130, x1 + 160, y + 130)); }

// Met1 stub from a strip up to a runner, with its via
void stub_to_runner(const Frame& f, Box strip, Nm x, Nm y) {
    draw(f, met1, box(x - 130, strip.y0, x + 130, y + 160));
    draw(f, via1, around(x, y, 150, 150));
}

void draw_cell(const Frame& cell, const CellSpec& spec) {
    bool reference = spec.suffix == "ref";
    std::string enable = reference ? "trim_en" : "cen" + spec.suffix;

    // Substrate tap row on vss, the only ground. A second ground tapping the same
    // substrate would be shorted to it.
    tap_strip(cell, box(-cell_half_width, tap_y, cell_half_width, tap_y + 410), false);
    stack(cell, bus_vss, tap_y + 205, 1, 3);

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
    draw(cell, met1, box(-4600, lower - 130, -2360, lower + 130));
    draw(cell, met1, box(-1500, lower - 130, 1400, lower + 130));
    draw(cell, met1, box(2250, lower - 130, 3970, lower + 130));
    draw(cell, met1, box(2330, tap_y + 75, 2590, lower + 130));
    stack(cell, bus_vdd, lower, 1, 3);
    stack(cell, bus_vbc, lower, 1, 3);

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

    // Join the cascode's sources under the src pin and take its drains up to the switches
    Nm w = cascode.width;
    std::vector<Nm> source_straps = {cascode_x + w / 2};
    if (w >= 5000) source_straps = {cascode_x + w / 4, cascode_x + w / 2, cascode_x + 3 * w / 4};
    std::vector<Nm> common_straps = {cascode_x + 350, cascode_x + w - 350};
    std::vector<Box>& strips = cascode_ports.strips;
    for (Nm x : source_straps) {
        for (size_t k = 0; k < strips.size(); k += 2) draw(cell, via1, around(x, center_y(strips[k]), 150, 150));
        Nm top = center_y(strips[(strips.size() - 1) / 2 * 2]);
        draw(cell, met2, box(x - 130, center_y(strips[0]) - 160, x + 130, top + 160));
    }
    pin(cell, met2, "src" + spec.suffix, around(source_straps[source_straps.size() / 2], center_y(strips[0]), 260, 260));

    Nm common_top = center_y(strips[strips.size() - 1 - strips.size() % 2]);
    std::vector<Nm> common_lines;
    if (!reference) {
        common_lines.push_back(switch_drain_y - finger_pitch);
        if (spec.switches.fingers == 2) common_lines.push_back(switch_drain_y + finger_pitch);
        common_top = common_lines.back();
    }
    for (Nm x : common_straps) {
        for (size_t k = 1; k < strips.size(); k += 2) draw(cell, via1, around(x, center_y(strips[k]), 150, 150));
        for (Nm y : common_lines) draw(cell, via1, around(x, y, 150, 150));
        draw(cell, met2, box(x - 130, center_y(strips[1]) - 160, x + 130, common_top + 160));
    }
    if (reference) {
        pin(cell, met2, "ref", around(common_straps[0], center_y(strips[1]), 260, 260));
        return;
    }

    // Switch pair, mirror images about the pad axis so both pads see the same wiring
    const Mos& sw = spec.switches;
    Nm top_y = sw.fingers == 2 ? switch_drain_y + 585 : switch_drain_y + 145;
    MosPorts switch_p = draw_mos(cell, {-switch_outer_x + sw.width, top_y, true, true}, sw);
    MosPorts switch_n = draw_mos(cell, {switch_outer_x - sw.width, top_y, false, true}, sw);
    pin(cell, met1, "gp" + spec.suffix, switch_p.gate);
    pin(cell, met1, "gn" + spec.suffix, switch_n.gate);
    stack(cell, -drain_via_x, switch_drain_y, 1, 3);
    stack(cell, drain_via_x, switch_drain_y, 1, 3);

    // Sense switch between them, on the same source lines
    if (spec.sense) {
        MosPorts sense = draw_mos(cell, {sense_x, switch_drain_y + 585, false, true}, {12000, 2, false, true});
        pin(cell, met1, "sense" + spec.suffix, sense.gate);
        stack(cell, bus_sns, switch_drain_y, 1, 3);
    }

    // Common source lines across the row
    for (Nm y : common_lines) draw(cell, met1, box(-switch_outer_x, y - 130, switch_outer_x, y + 130));
}

// Array

constexpr Nm gap = 16000;       // between slots 7 and 8, holds the terminations
constexpr int first_slot = 1;   // reference cell
constexpr int last_slot = 13;
constexpr int first_pad_slot = 2;

Nm slot_bottom(int slot) { return (slot - first_slot) * slot_pitch + (slot >= 8 ? gap : 0); }

// Slots above the gap are mirrored, so the switch rows of both halves face the pads
Frame slot_frame(int slot) {
    if (slot < 8) return {0, slot_bottom(slot)};
    return {0, slot_bottom(slot) + slot_pitch, false, true};
}

Nm drain_y(int slot) { return slot_frame(slot).y(switch_drain_y); }

constexpr Nm pad_y = slot_pitch * 7 + gap / 2;  // equal to the mean of all drain rows

// Pad tree tracks, root first (distance from the axis and width). The pad nets stay
// on met3 and met4 with their pins on met5, high above the substrate, to keep the
// pads' capacitance low.
constexpr Nm track_x[] = {27200, 24700, 22200, 19700};
constexpr Nm track_width[] = {2000, 1500, 1200, 1000};

bool holds_cell(int first, int count) {
    for (int s = first; s < first + count; s++)
        if (s >= first_pad_slot && s <= last_slot) return true;
    return false;
}

Nm node_y(int first, int count) {
    Nm sum = 0;
    for (int s = first; s < first + count; s++) sum += drain_y(s);
    return sum / count;
}

void track_via(Nm x, Nm width, Nm y, Nm height) {
    cut_array(top_frame, 3, box(x - width / 2 + 90, y - height / 2 + 90, x + width / 2 - 90, y + height / 2 - 90));
}

// Each node sits at the mean height of its slots and each level has its own track,
// so every leaf lies the same length of wire from the root and the cells switch together.
void draw_branch(int side, int level, int first, int count) {
    Nm x = side * track_x[level], w = track_width[level];
    Nm y = node_y(first, count);
    for (int half = 0; half < 2; half++) {
        int child = first + half * count / 2;
        if (!holds_cell(child, count / 2)) continue;
        Nm child_y = node_y(child, count / 2);
        draw(top_frame, met4, box(x - w / 2, std::min(y, child_y) - 500, x + w / 2, std::max(y, child_y) + 500));
        if (count == 2) {
            Nm drain_x = side * drain_via_x;
            draw(top_frame, met3, box(x + side * w / 2, child_y - 400, drain_x - side * 250, child_y + 400));
            track_via(x, w, child_y, 800);
            continue;
        }
        Nm inner_x = side * track_x[level + 1], inner_w = track_width[level + 1];
        draw(top_frame, met3, box(x + side * w / 2, child_y - 500, inner_x - side * inner_w / 2, child_y + 500));
        track_via(x, w, child_y, 1000);
        track_via(inner_x, inner_w, child_y, 1000);
        draw_branch(side, level + 1, child, count / 2);
    }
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

// Four strips a side in two columns, with the pad heads meeting at the root row and
// the vdd heads at the outer ends
constexpr Nm strip_columns[] = {3500, 10730};
constexpr Nm strip_offset = 700;  // from the root row to each pad head

void draw_terminations(int side) {
    Nm vdd_row = strip_offset + strip_length - head_length / 2;
    for (Nm column : strip_columns) {
        Nm x0 = side > 0 ? column : -column - strip_width;
        draw_strip({x0, pad_y + strip_offset});
        draw_strip({x0, pad_y - strip_offset, false, true});

        // Join the pad heads and lift them to the met4 strap
        draw(top_frame, met1, box(x0 + 20, pad_y - strip_offset - head_length - 25, x0 + strip_width - 20,
                                  pad_y + strip_offset + head_length + 25));
        Box lift = box(x0 + 300, pad_y - 500, x0 + strip_width - 300, pad_y + 500);
        for (int k = 1; k <= 3; k++) cut_array(top_frame, k, lift);
        draw(top_frame, met2, grow(lift, 100));
        draw(top_frame, met3, grow(lift, 100));

        // Tie the vdd heads down to met2
        for (int end : {-1, 1}) {
            Box head = box(x0 + 300, pad_y + end * vdd_row - 500, x0 + strip_width - 300, pad_y + end * vdd_row + 500);
            cut_array(top_frame, 1, head);
        }
    }

    // Vdd bars to the bus, pad strap to the root
    Nm outer = side * (strip_columns[1] + strip_width - 100);
    for (int end : {-1, 1}) {
        Nm y = pad_y + end * vdd_row;
        draw(top_frame, met2, box(outer, y - 600, bus_vdd - side * 400, y + 600));
        cut_array(top_frame, 2, around(bus_vdd, y, bus_width - 130, 1000));
    }
    Nm root_x = side * track_x[0];
    draw(top_frame, met4, box(root_x + side * track_width[0] / 2, pad_y - 1000, side * (strip_columns[0] + 200), pad_y + 1000));

    // Pad pin on met5
    draw(top_frame, via4, around(root_x, pad_y, 800, 800));
    draw(top_frame, met5, around(root_x, pad_y, 2200, 2200));
    pin(top_frame, met5, side < 0 ? "padp" : "padn", around(root_x, pad_y, 2200, 2200));
}

// Finger widths and counts of the schematic's cascodes and switches
std::vector<CellSpec> cell_specs() {
    std::vector<CellSpec> cells;
    for (int i = 0; i < 7; i++) cells.push_back({std::to_string(i), {10000, 6, false, false}, {10000, 2, false, true}, true});
    cells.push_back({"7", {10000, 3, false, false}, {5000, 2, false, true}, false});
    cells.push_back({"8", {7500, 2, false, false}, {2500, 2, false, true}, false});
    cells.push_back({"9", {7500, 1, false, false}, {2500, 1, false, true}, false});
    cells.push_back({"10", {5000, 1, false, false}, {1250, 1, false, true}, false});
    cells.push_back({"11", {2500, 1, false, false}, {625, 1, false, true}, false});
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
    if (argc != 2) {
        std::fprintf(stderr, "usage: %s OUTPUT.gds\n", argv[0]);
        return 2;
    }

    // Draw the reference cell and the twelve cells
    std::printf("drv_array: drawing cells\n");
    draw_cell(slot_frame(first_slot), {"ref", {10000, 6, false, false}, {}, false});
    std::vector<CellSpec> cells = cell_specs();
    for (size_t i = 0; i < cells.size(); i++) draw_cell(slot_frame(first_pad_slot + (int)i), cells[i]);

    // Draw the buses across every slot
    Nm bottom = slot_bottom(first_slot), top = slot_bottom(last_slot) + slot_pitch;
    struct Bus {
        Nm x;
        const char* name;
    };
    for (Bus bus : {Bus{bus_vdd, "vdd"}, Bus{bus_vbc, "vbc"}, Bus{bus_sns, "sns"}, Bus{bus_vss, "vss"}}) {
        draw(top_frame, met3, box(bus.x - bus_width / 2, bottom, bus.x + bus_width / 2, top));
        pin(top_frame, met3, bus.name, around(bus.x, bottom + 1000, bus_width, 600));
    }

    // Draw the pad trees and terminations, padp to the left of the axis
    std::printf("drv_array: drawing pad trees and terminations\n");
    for (int side : {-1, 1}) {
        draw_branch(side, 0, 0, 16);
        draw_terminations(side);
    }

    std::printf("drv_array: writing %s (%zu shapes, %zu pins)\n", argv[1], shapes.size(), pins.size());
    return write(argv[1]);
}
