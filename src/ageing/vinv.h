// Inversion voltage
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace probecap::ageing {

struct VinvError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Eq. 6 of "Modeling of the degradation of CMOS inverters under pulsed stress conditions from
// 'on-the-fly' measurements", Section IV, with Id = K (Vgs - Vth)^alpha on both devices:
//   Vinv = (Kp^(1/alpha) (VDD + Vthp) + Kn^(1/alpha) Vthn) / (Kp^(1/alpha) + Kn^(1/alpha))
// vthp is signed, so negative for a PMOS. Throws VinvError when a K or alpha is not positive or
// a value is not finite.
double inversion_voltage(double vdd, double kn, double vthn, double kp, double vthp, double alpha);

// One device (m = 1)
struct DeviceStrength {
    double k = 0;    // A/V^2
    double vth = 0;  // |Vth| in V
};

struct NetworkDevice {
    std::string instance;
    std::string drain, gate, source;
    double m = 1;
    DeviceStrength strength;
    std::string size;  // "0.55/0.15"; devices are equal when size and strength agree
};

struct Branch {
    double k = 0;    // equivalent K
    double vth = 0;  // |Vth|
    bool in_relation = false;
    std::string reason;  // when outside the relation
    std::string form;    // "1", "2 in parallel", "2 in series"
};

// One equivalent device for the devices of one polarity between output and rail, by series-parallel
// reduction. A device with m counts as m equal devices in parallel. Parallel branches add their K
// and must agree in |Vth| within vth_tolerance, and their |Vth| is the K-weighted mean. N equal
// devices in series give K/N. Unequal series devices, a device on the path gated by another node,
// no path and a network that is not series-parallel are outside the relation. Devices hanging off
// the path carry no current and are dropped. Throws VinvError on a garbled device or tolerance.
Branch reduce_network(const std::vector<NetworkDevice>& devices, const std::string& input, const std::string& output,
                      const std::string& rail, double vth_tolerance);

// Vin where Vout - Vin first goes from positive to not positive, interpolated linearly between
// the two grid points. Throws VinvError on a curve without that crossing, unequal sizes, fewer
// than 2 points, Vin not strictly ascending or a value that is not finite.
double transfer_crossing(const std::vector<double>& vin, const std::vector<double>& vout);

// Overdrives at the inversion point. Throw VinvError on a value that is not finite, and the PMOS
// one also on a negative |Vthp|, which is a signed threshold passed by mistake.
double overdrive_nmos(double vinv, double vthn);
double overdrive_pmos(double vdd, double vinv, double vthp_abs);

// Both shifts strictly of one sign; a zero shift never agrees
bool signs_agree(double predicted_shift, double simulated_shift);

// |error| <= bound. Throws VinvError on a negative or non-finite bound.
bool within_bound(double error, double bound);

// Every overdrive >= min_overdrive. Throws VinvError on an empty list or a non-finite value.
bool in_range(const std::vector<double>& overdrives, double min_overdrive);

struct ShiftCase {
    std::string name;
    double shift_error = 0;  // predicted - simulated
    bool in_range = false;
};

struct ClassBound {
    double bound = 0;
    std::size_t largest = 0;  // index of the case that sets the bound
    std::size_t used = 0;     // cases inside the range
};

// Largest |shift error| over the cases inside the range, the first one on a tie. Throws
// VinvError when no case is inside the range or a used error is not finite.
ClassBound class_bound(const std::vector<ShiftCase>& cases);

}  // namespace probecap::ageing
