// ---------------------------------------------------------------------------
// cache.h
// Measurement record cache keyed by SHA-256
// ---------------------------------------------------------------------------
#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/record.h"

namespace tact {

class CacheError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ---------------------------------------------------------------------------
// Digests
// ---------------------------------------------------------------------------
// Every digest is 64 lowercase hex characters.
std::string sha256_hex(const std::string& data);
std::string file_digest(const std::string& path);

// Digest of the top file and every file reached through .lib and .include,
// in the order they are first reached. File names do not enter the digest,
// so the same PDK under another root gives the same value.
std::string model_tree_digest(const std::string& top_file);

// Digest of src/engine, src/measure, src/liberty and the state enumeration
// in src/audit, generated at build time
const char* measurement_source_digest();

// ---------------------------------------------------------------------------
// Key
// ---------------------------------------------------------------------------
struct CacheInputs {
    std::string deck;
    std::vector<std::string> commands;
    std::string state;
    std::vector<std::string> file_digests;
    std::string ngspice_version;
    std::string source_digest;
};

std::string cache_key(const CacheInputs& inputs);

// ---------------------------------------------------------------------------
// Store
// ---------------------------------------------------------------------------
// One file <key>.json per record. Several processes can share a folder.
class Cache {
public:
    explicit Cache(std::string folder);

    const std::string& folder() const { return folder_; }
    std::string path(const std::string& key) const;

    std::optional<Record> find(const std::string& key) const;
    void store(const std::string& key, const Record& record) const;

private:
    std::string folder_;
};

}  // namespace tact
