#pragma once

#include <stdexcept>

namespace poram::ngspice {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

}  // namespace poram::ngspice
