// Datasheet tables from sign-off runs
#pragma once

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace truce::datasheet {

struct Corner {
    std::string name;
    std::string process;
    std::optional<double> vdd;
    std::optional<double> temp;
    std::string res;
    std::string cap;
};

// A corner and the sweep values of a row, as signoff writes it in the where column
struct Point {
    std::string corner;
    std::vector<std::pair<std::string, std::string>> at;
};

struct Bench {
    std::string name;
    std::vector<std::string> cells;
    bool deck = false;
    bool no_corners = false;
};

struct Spec {
    std::string name;
    std::string figure;
    std::string about;
    std::string unit;
    std::optional<double> min;
    std::optional<double> max;
    bool stretch = false;
    std::vector<std::string> corners;
    std::vector<std::pair<std::string, std::vector<std::string>>> at;
};

struct Config {
    std::string path;
    std::vector<Corner> corners;
    std::vector<Bench> benches;
    std::vector<Spec> specs;
    std::vector<std::string> drawn_cells;
};

// One row of a results table, judged or only printed
struct Row {
    std::string name;
    std::string bench;
    std::string label;
    std::string unit;
    std::optional<double> min;
    std::optional<double> max;
    bool judged = true;
    std::string status;
    std::string source;
    std::string run_name;
    std::string config;
    std::vector<Point> points;
    std::vector<std::vector<double>> values;
};

struct Run {
    std::string config;
    std::string folder;
    std::string name;
};

struct Group {
    std::string title;
    std::vector<std::string> benches;
    std::vector<Row> rows;
};

struct ExtraFigure {
    std::string figure;
    std::string about;
    std::string unit;
};

// A row name or a bench figure (BENCH.NAME), plotted against corner
struct PlotColumn {
    std::string column;
    std::string row;
};

struct Sheet {
    std::vector<Group> groups;
    std::vector<ExtraFigure> figures;
    std::vector<PlotColumn> plot;
    std::vector<std::string> model_figures;   // BENCH.NAME figures that a bench takes from the link model
};

struct Datasheet {
    std::vector<Corner> corners;
    std::vector<Group> groups;
};

Config read_config(const std::string& root, const std::string& path);
Sheet read_sheet(const std::string& path);

// Parsed tables of a run's spec folder
struct TableRow {
    std::string row;
    std::string unit;
    std::string status;
};
struct Value {
    std::string row;
    std::string where;
    double value = 0;
    std::string unit;
    std::string netlist;
};
std::vector<TableRow> read_table(const std::string& path);
std::vector<Value> read_values(const std::string& path);
std::map<std::string, std::string> read_log_figures(const std::string& path);

double parse_number(const std::string& text, const std::string& where);
std::string format_number(double value);
Point parse_where(const std::string& where, const std::vector<Corner>& corners);
bool same_point(const Point& a, const Point& b);

Datasheet build(const std::string& root, const std::vector<Run>& runs, const Sheet& sheet);
std::string markdown(const Datasheet& sheet);
std::string plot_data(const Datasheet& sheet, const Sheet& layout);
std::string replace_block(const std::string& readme, const std::string& block);

extern const char* const begin_marker;
extern const char* const end_marker;

}  // namespace truce::datasheet
