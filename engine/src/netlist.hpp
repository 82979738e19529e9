#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "geometry.hpp"
#include "template.hpp"

namespace agmat {

struct Device {
    std::string name;
    Row type = Row::N;
    std::string drain, gate, source, bulk;
    double w = 0;       // in base units
    int fingers = 1;    // at least m · ng fingers, for a device in the PDK's format
    Coord length = 0;   // nm, as the PDK's format gives it; 0 in base units
    int line = 0;
};

struct Topology {
    std::string name, origin;
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::map<std::string, char> directions;  // port: I, O or B from *.PININFO; empty where none is given
};

// A topology: one .subckt of MOS devices, either nmos and pmos with widths in units of the base
// width, or the PDK's sg13_lv_nmos and sg13_lv_pmos with w, l, m and ng in SI units. In the PDK's
// format the narrowest finger of each device type is one unit. A netlist from which no gate can be
// drawn is refused with the net or row at fault. Port directions come from *.PININFO lines inside the
// .subckt, as a CDL gives them (A:I Y:O VDD:B VSS:B); a netlist with none leaves them to the LEF writer.
Topology parse_topology(const std::string& text, const std::string& origin);
Topology read_topology(const std::string& path);

struct Sizing {
    double drive = 1, ratio = 1, stack = 1;
    Coord base_width = 0, length = 0;  // nm
    std::string nmos_model = "sg13_lv_nmos", pmos_model = "sg13_lv_pmos";
};

// One finger of a sized device, as drawn and as written into the schematic.
struct Transistor {
    std::string name;    // device name, with the finger number where it is folded
    std::string device;  // the topology's device
    Row type = Row::N;
    std::string drain, gate, source;
    Coord w = 0;         // nm
};

struct SizedCell {
    std::string name;
    std::vector<std::string> ports;
    std::map<std::string, char> directions;  // as the topology gives them
    std::vector<Transistor> transistors;
    Sizing sizing;
    std::set<std::string> stacked;  // devices widened by the stack factor
    // A stage of a larger cell only: nets that leave the stage at a seam, in the order of the cell's nets
    std::vector<std::string> seam_nets;

    std::string supply(Row row) const { return row == Row::N ? "VSS" : "VDD"; }
    bool is_port(const std::string& net) const;
    // A port, or a net that leaves at a seam: it has something to reach outside the devices here.
    bool leaves(const std::string& net) const;
    std::vector<std::string> nets() const;  // every net, ports first, then the seam nets
};

// The one sizing step: drive, Wp/Wn ratio and stack factor turn base units into widths, and a device
// wider than its band is folded into equal fingers.
SizedCell size_cell(const Topology& topology, const Sizing& sizing, const Template& tmpl, Coord grid);

// The sized netlist as the LVS reference.
std::string schematic_text(const SizedCell& cell);

}  // namespace agmat
