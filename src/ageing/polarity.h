// Device polarity
#pragma once

#include <string>

namespace probecap::ageing {

enum class Polarity { nmos, pmos };

inline std::string polarity_name(Polarity p) { return p == Polarity::nmos ? "nmos" : "pmos"; }

}  // namespace probecap::ageing
