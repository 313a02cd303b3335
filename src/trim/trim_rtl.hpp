// Verilated trim loop
#pragma once

#include "Vtruce_trim.h"

namespace truce::trim {

// Hold every input low and pulse the asynchronous reset
inline void reset(Vtruce_trim& logic)
{
    logic.ckpar = 0;
    logic.start = 0;
    logic.settled = 0;
    logic.cmp_done = 0;
    logic.cmp_out = 0;
    logic.areset = 0;
    logic.eval();
    logic.areset = 1;
    logic.eval();
    logic.areset = 0;
    logic.eval();
}

}  // namespace truce::trim
