// In-process ngspice session
#pragma once

#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

namespace truce::trim {

class Spice {
public:
    explicit Spice(const std::filesystem::path& log);
    Spice(const Spice&) = delete;
    Spice& operator=(const Spice&) = delete;

    // Throws once ngspice has reported an error
    void command(const std::string& text);

    // Whole vector of the current plot, and its last entry
    std::vector<double> vector(const std::string& name) const;
    double last(const std::string& name) const;

    // Time and one vector near the end of a running transient, without copying the whole plot
    double at(const std::string& name, double t) const;

    void note(const std::string& line);
    void fail(const std::string& line);

private:
    std::ofstream log_;
    std::string error_;
    bool exited_ = false;
    friend int send_char(char*, int, void*);
    friend int controlled_exit(int, bool, bool, int, void*);
};

}  // namespace truce::trim
