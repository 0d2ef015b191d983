// Extracted cell netlists
#pragma once

#include <string>
#include <vector>

#include "kit/netlist.h"

namespace probecap::kit {

// Relative tolerance on W and L between a plain and an extracted device
constexpr double device_size_tolerance = 0.005;

// Devices of one model and size that the two netlists hold in different numbers
struct DeviceDifference {
    std::string model;  // sky130_fd_pr__nfet_01v8
    double w = 0;       // um
    double l = 0;       // um
    long plain = 0;     // each call counted m times
    long extracted = 0;
};

// Devices of the plain and the extracted subcircuit as multisets of (model, W, L), each call
// counted m times. An extracted size within the tolerance of a plain one is the same size.
std::vector<DeviceDifference> compare_devices(const std::string& plain_subckt, const std::string& extracted_subckt,
                                              double tolerance = device_size_tolerance);

// "sky130_fd_pr__nfet_01v8 W/L 0.65/0.15 um: 2 in the plain netlist, 1 extracted"
std::string difference_text(const DeviceDifference& difference);

struct ExtractedContents {
    long devices = 0;           // kit device calls, each counted m times
    long capacitors = 0;        // C lines
    double capacitance_ff = 0;  // sum of the C lines
};

// Devices and capacitors of an extracted subcircuit. Throws on any other element and on a
// capacitor whose value is not a number of at least zero.
ExtractedContents extracted_contents(const std::string& subckt_text);

// Every difference between the plain and the extracted subcircuit of one cell (name, ports in
// order, devices), one message each, all naming the cell
std::vector<std::string> compare_extracted(const Subcircuit& plain, const Subcircuit& extracted,
                                           double tolerance = device_size_tolerance);

// The subcircuit with its capacitor lines in a fixed order and numbered afresh after the devices.
// Magic writes them in an order that changes from run to run, which would change every deck's
// cache key on each extraction.
std::string canonical_capacitors(const std::string& subckt_text);

// Written netlist: the comment line, then the subcircuit as Magic wrote it
std::string extracted_netlist_text(const std::string& comment, const Subcircuit& extracted);

}  // namespace probecap::kit
