#pragma once

#include <string>

#include "kit.hpp"
#include "netlist.hpp"

namespace numpisheet {

// SDF 3.0 of a timed netlist: the header from the kit's Liberty header of the corner, an
// INTERCONNECT for every driver to sink (0 from an input port, which has no wire), and an
// IOPATH for every arc from a pin driven by a net. A unate arc is one plain IOPATH. An arc
// with two senses is written by its input edge, each edge's rise and fall from the sense that
// produces it. Values are picoseconds to the femtosecond.
std::string sdf_text(const Design& design, const DesignTiming& timing, const KitHeader& header,
                     const std::string& version);

// Picoseconds with three decimals from whole femtoseconds: 123456 gives 123.456.
std::string sdf_value(long long femtoseconds);

}  // namespace numpisheet
