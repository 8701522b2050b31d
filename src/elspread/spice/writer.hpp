#pragma once

#include "elspread/reduction/reduce.hpp"

#include <string>

namespace elspread {

// Subcircuit names: the line's name followed by _full or _reduced.
std::string full_subcircuit_name(const Line& line);
std::string reduced_subcircuit_name(const Line& line);

// The `params:` list, r1..rk, c1..ck and, on RLC lines, l1..lk, numbered from the near end, at the means.
std::string parameter_list(const Line& line);

// The full ladder: each section a series {r_i} (and {l_i}) with {c_i} from its far node to ground.
std::string write_full_ladder(const Line& line);

constexpr double structure_tolerance = 1e-12;

// Refuses a model whose reduced unit matrices are not c_i, l_i and r_i times an identity on segment i's
// blocks within structure_tolerance, since the written model puts {c_i} straight on each reduced node.
void check_structure(const ReducedModel& model);

// The reduced model: a capacitor {c_i} on each reduced node, and for each reduced branch a voltage source
// forming Q^T v in series with {r_j} (and {l_j}) and a zero-volt sense source whose current the nodes draw
// through current-controlled sources. Q^T v is summed by voltage-controlled currents into 1 ohm and
// buffered, so every element is linear and a transient needs no Newton iteration for it.
// The subcircuit is named reduced_subcircuit_name(line) unless a name is given.
std::string write_reduced_model(const Line& line, const ReducedModel& model, const std::string& provenance,
                                const std::string& name = "");

// Writes through a temporary file and a rename, so a failed write leaves no file behind.
void write_file(const std::string& path, const std::string& text);

std::string exact_number(double value);

}
