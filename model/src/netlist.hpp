// netlist.hpp: a reader of the generated package netlist (channel/pkg_channel.spice) for Channel.
//
// It reads the subcircuits of a SPICE file that uses R, L, C, K and X lines only (the elements that
// channel/gen_channel.py writes), flattens one of them into a list of elements between named nodes
// ("0" is ground), and refuses anything else (an unknown element, a missing subcircuit, a value it can
// not read, a K element naming an inductor that is not there) with a ModelError.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "params.hpp"

namespace jiroa {

struct FlatElement {
    char kind;                    // 'R', 'L' or 'C'
    std::string name;             // hierarchical name, e.g. X3.LV_4
    std::string a, b;             // hierarchical node names, "0" for ground
    double value;
};

struct FlatCoupling {             // a K element: two inductors (hierarchical names) and k
    std::string l1, l2;
    double k;
};

struct FlatCircuit {
    std::vector<std::string> ports;         // the top subcircuit's ports, in order
    std::vector<FlatElement> elements;
    std::vector<FlatCoupling> couplings;
};

// SPICE number with an optional scale suffix (f p n u m k meg g t), e.g. 2.6525e-10, 200f, 1.5meg.
double spice_number(const std::string& token, const std::string& where);

// Reads `path` and flattens subcircuit `top`.
FlatCircuit read_flat_subckt(const std::string& path, const std::string& top);

}  // namespace jiroa
