// ---------------------------------------------------------------------------
// models.h
// One section of a model library, written out
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>

namespace tact {

class ModelLibraryError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Lines of one section of a SPICE model library, as ".lib FILE SECTION"
// takes them in, with every included path made absolute and every nested
// ".lib FILE SECTION" call written out in place. A deck holds the section
// itself, because ngspice 45 loads the same lines far slower through .lib
// (the sky130 combined tt section 11 s against 0.3 s, its discrete-bin tt
// section 37 s against 3.9 s, with equal results).
std::string model_section(const std::string& library, const std::string& section);

}  // namespace tact
