# ---------------------------------------------------------------------------
# source_digest.cmake
# SHA-256 of the sources that shape a measurement record
# ---------------------------------------------------------------------------
# Run as: cmake -DSOURCE_DIR=<repository> -DOUTPUT=<header> -P source_digest.cmake

foreach(variable SOURCE_DIR OUTPUT)
  if(NOT DEFINED ${variable} OR "${${variable}}" STREQUAL "")
    message(FATAL_ERROR "source_digest.cmake: ${variable} is not set")
  endif()
endforeach()

# Source list
file(GLOB_RECURSE sources LIST_DIRECTORIES false RELATIVE ${SOURCE_DIR}
  ${SOURCE_DIR}/src/engine/*.h
  ${SOURCE_DIR}/src/engine/*.cpp
  ${SOURCE_DIR}/src/measure/*.h
  ${SOURCE_DIR}/src/measure/*.cpp
  ${SOURCE_DIR}/src/liberty/*.h
  ${SOURCE_DIR}/src/liberty/*.cpp
  ${SOURCE_DIR}/src/audit/states.h
  ${SOURCE_DIR}/src/audit/states.cpp)
list(SORT sources COMPARE STRING)
list(LENGTH sources count)
if(count EQUAL 0)
  message(FATAL_ERROR "source_digest.cmake: no sources under ${SOURCE_DIR}/src")
endif()

# Path and content digest of every file
# Both go in, so that a rename changes the digest as well as an edit.
set(listing "")
foreach(source IN LISTS sources)
  file(SHA256 ${SOURCE_DIR}/${source} content)
  string(APPEND listing "${source}\n${content}\n")
endforeach()
string(SHA256 digest "${listing}")

# Header
set(text "// ---------------------------------------------------------------------------
// source_digest.h
// Generated digest of the measurement sources
// ---------------------------------------------------------------------------
#pragma once

inline constexpr const char* kMeasurementSourceDigest = \"${digest}\";
")

file(WRITE ${OUTPUT} "${text}")
