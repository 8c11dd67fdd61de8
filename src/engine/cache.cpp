// ---------------------------------------------------------------------------
// cache.cpp
// Measurement record cache keyed by SHA-256
// ---------------------------------------------------------------------------
#include "engine/cache.h"

#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <memory>
#include <set>

#include <sys/stat.h>
#include <unistd.h>

#include <fmt/format.h>
#include <nlohmann/json.hpp>
#include <openssl/evp.h>

#include "source_digest.h"

namespace tact {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

// ---------------------------------------------------------------------------
// SHA-256
// ---------------------------------------------------------------------------
class Hasher {
public:
    Hasher() : context_(EVP_MD_CTX_new(), EVP_MD_CTX_free)
    {
        if (!context_ || EVP_DigestInit_ex(context_.get(), EVP_sha256(), nullptr) != 1)
            throw CacheError("cannot set up SHA-256");
    }

    void add(const char* data, std::size_t size)
    {
        if (EVP_DigestUpdate(context_.get(), data, size) != 1) throw CacheError("SHA-256 update failed");
    }

    void add(const std::string& data) { add(data.data(), data.size()); }

    std::string hex()
    {
        unsigned char digest[EVP_MAX_MD_SIZE];
        unsigned int size = 0;
        if (EVP_DigestFinal_ex(context_.get(), digest, &size) != 1) throw CacheError("SHA-256 final failed");

        static const char digits[] = "0123456789abcdef";
        std::string text;
        text.reserve(2 * size);
        for (unsigned int index = 0; index < size; ++index) {
            text += digits[digest[index] >> 4];
            text += digits[digest[index] & 0x0f];
        }
        return text;
    }

private:
    std::unique_ptr<EVP_MD_CTX, void (*)(EVP_MD_CTX*)> context_;
};

bool is_key(const std::string& key)
{
    if (key.size() != 64) return false;
    for (char c : key)
        if (!std::isdigit(static_cast<unsigned char>(c)) && (c < 'a' || c > 'f')) return false;
    return true;
}

std::string error_text() { return std::strerror(errno); }

// ---------------------------------------------------------------------------
// File reading
// ---------------------------------------------------------------------------
void require_regular_file(const std::string& path)
{
    std::error_code error;
    const fs::file_status status = fs::status(path, error);
    if (status.type() == fs::file_type::not_found) throw CacheError(fmt::format("{} does not exist", path));
    if (error) throw CacheError(fmt::format("cannot read {}: {}", path, error.message()));
    if (!fs::is_regular_file(status)) throw CacheError(fmt::format("{} is not a regular file", path));
}

std::string read_text(const std::string& path)
{
    require_regular_file(path);
    std::ifstream in(path, std::ios::binary);
    if (!in) throw CacheError(fmt::format("cannot read {}: {}", path, error_text()));
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    if (in.bad()) throw CacheError(fmt::format("cannot read {}: {}", path, error_text()));
    return text;
}

// ---------------------------------------------------------------------------
// Model include lines
// ---------------------------------------------------------------------------
struct Include {
    std::string path;
    int line = 0;
};

bool is_blank(char c) { return c == ' ' || c == '\t'; }

// Text after the path that ngspice drops as an end-of-line comment
bool is_comment(const std::string& rest)
{
    return rest.empty() || rest[0] == '$' || rest[0] == ';' || rest.compare(0, 2, "//") == 0;
}

// ".include file" and ".lib file section" reach another file. A ".lib" line
// with one word opens a section and reaches nothing.
std::vector<Include> includes_of(const std::string& text, const std::string& file)
{
    std::vector<Include> includes;
    std::size_t start = 0;
    int number = 0;
    while (start < text.size()) {
        std::size_t end = text.find('\n', start);
        if (end == std::string::npos) end = text.size();
        std::string line = text.substr(start, end - start);
        start = end + 1;
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();

        std::size_t at = 0;
        while (at < line.size() && is_blank(line[at])) ++at;
        if (at == line.size() || line[at] != '.') continue;

        std::size_t word_end = at;
        while (word_end < line.size() && !is_blank(line[word_end]) && line[word_end] != '"' && line[word_end] != '\'')
            ++word_end;
        std::string word = line.substr(at, word_end - at);
        for (char& c : word) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        if (word != ".include" && word != ".inc" && word != ".lib") continue;

        at = word_end;
        while (at < line.size() && is_blank(line[at])) ++at;
        if (is_comment(line.substr(at)))
            throw CacheError(fmt::format("{} line {}: {} without a file name", file, number, word));

        std::string path;
        if (line[at] == '"' || line[at] == '\'') {
            const std::size_t close = line.find(line[at], at + 1);
            if (close == std::string::npos)
                throw CacheError(fmt::format("{} line {}: unterminated quote in {}", file, number, word));
            path = line.substr(at + 1, close - at - 1);
            at = close + 1;
        } else {
            const std::size_t path_start = at;
            while (at < line.size() && !is_blank(line[at])) ++at;
            path = line.substr(path_start, at - path_start);
        }
        if (path.empty()) throw CacheError(fmt::format("{} line {}: {} with an empty file name", file, number, word));

        while (at < line.size() && is_blank(line[at])) ++at;
        if (word == ".lib" && is_comment(line.substr(at))) continue;

        includes.push_back({path, number});
    }
    return includes;
}

void add_model_file(const fs::path& file, std::set<fs::path>& seen, Hasher& tree)
{
    std::error_code error;
    const fs::path canonical = fs::canonical(file, error);
    if (error) throw CacheError(fmt::format("cannot resolve {}: {}", file.string(), error.message()));
    if (!seen.insert(canonical).second) return;

    const std::string text = read_text(file.string());
    tree.add(sha256_hex(text));

    for (const Include& include : includes_of(text, file.string())) {
        fs::path target(include.path);
        if (target.is_relative()) target = file.parent_path() / target;
        target = target.lexically_normal();

        std::error_code missing;
        if (!fs::exists(target, missing))
            throw CacheError(fmt::format("{} line {}: included file {} does not exist", file.string(),
                                         include.line, target.string()));
        add_model_file(target, seen, tree);
    }
}

// Length prefix keeps part boundaries unambiguous ("ab","c" against "a","bc")
void add_part(std::string& message, const std::string& part)
{
    message += std::to_string(part.size());
    message += ':';
    message += part;
}

void add_list(std::string& message, const std::vector<std::string>& parts)
{
    add_part(message, std::to_string(parts.size()));
    for (const std::string& part : parts) add_part(message, part);
}

// Empty on success, else the reason
std::string write_all(int descriptor, const std::string& text)
{
    std::size_t done = 0;
    while (done < text.size()) {
        const ssize_t written = ::write(descriptor, text.data() + done, text.size() - done);
        if (written < 0) {
            if (errno == EINTR) continue;
            return error_text();
        }
        done += static_cast<std::size_t>(written);
    }
    return {};
}

}  // namespace

// ---------------------------------------------------------------------------
// Digests
// ---------------------------------------------------------------------------
std::string sha256_hex(const std::string& data)
{
    Hasher hasher;
    hasher.add(data);
    return hasher.hex();
}

std::string file_digest(const std::string& path)
{
    require_regular_file(path);
    std::ifstream in(path, std::ios::binary);
    if (!in) throw CacheError(fmt::format("cannot read {}: {}", path, error_text()));

    Hasher hasher;
    std::vector<char> buffer(1 << 16);
    while (in) {
        in.read(buffer.data(), static_cast<std::streamsize>(buffer.size()));
        hasher.add(buffer.data(), static_cast<std::size_t>(in.gcount()));
    }
    if (in.bad()) throw CacheError(fmt::format("cannot read {}: {}", path, error_text()));
    return hasher.hex();
}

std::string model_tree_digest(const std::string& top_file)
{
    require_regular_file(top_file);
    std::set<fs::path> seen;
    Hasher tree;
    add_model_file(fs::path(top_file), seen, tree);
    return tree.hex();
}

const char* measurement_source_digest() { return kMeasurementSourceDigest; }

// ---------------------------------------------------------------------------
// Key
// ---------------------------------------------------------------------------
std::string cache_key(const CacheInputs& inputs)
{
    if (inputs.deck.empty()) throw CacheError("cache key without a deck");
    if (inputs.commands.empty()) throw CacheError("cache key without measurement commands");
    if (inputs.state.empty()) throw CacheError("cache key without a state");
    if (inputs.file_digests.empty()) throw CacheError("cache key without model and netlist digests");
    if (inputs.ngspice_version.empty()) throw CacheError("cache key without an ngspice version");
    if (inputs.source_digest.empty()) throw CacheError("cache key without a source digest");

    std::string message = "tact-cache-2";
    add_part(message, inputs.deck);
    add_list(message, inputs.commands);
    add_part(message, inputs.state);
    add_list(message, inputs.file_digests);
    add_part(message, inputs.ngspice_version);
    add_part(message, inputs.source_digest);
    return sha256_hex(message);
}

// ---------------------------------------------------------------------------
// Store
// ---------------------------------------------------------------------------
Cache::Cache(std::string folder) : folder_(std::move(folder))
{
    if (folder_.empty()) throw CacheError("cache folder name is empty");
    std::error_code error;
    fs::create_directories(folder_, error);
    if (error) throw CacheError(fmt::format("cannot create cache folder {}: {}", folder_, error.message()));
    if (!fs::is_directory(folder_)) throw CacheError(fmt::format("cache folder {} is not a folder", folder_));
}

std::string Cache::path(const std::string& key) const
{
    if (!is_key(key)) throw CacheError(fmt::format("cache key '{}' is not 64 lowercase hex characters", key));
    return (fs::path(folder_) / (key + ".json")).string();
}

std::optional<Record> Cache::find(const std::string& key) const
{
    const std::string file = path(key);

    std::error_code error;
    const fs::file_status status = fs::symlink_status(file, error);
    if (status.type() == fs::file_type::not_found) return std::nullopt;
    const std::string text = read_text(file);

    json document;
    try {
        document = json::parse(text);
    } catch (const json::parse_error& parse) {
        throw CacheError(fmt::format("cache file {} is not valid JSON: {}", file, parse.what()));
    }

    if (!document.is_object()) throw CacheError(fmt::format("cache file {} is not a JSON object", file));
    const auto stored = document.find("key");
    if (stored == document.end() || !stored->is_string())
        throw CacheError(fmt::format("cache file {} has no key", file));
    if (stored->get<std::string>() != key)
        throw CacheError(fmt::format("cache file {} holds key {}", file, stored->get<std::string>()));
    const auto entry = document.find("record");
    if (entry == document.end()) throw CacheError(fmt::format("cache file {} has no record", file));

    Record record;
    try {
        from_json(*entry, record);
    } catch (const RecordError& invalid) {
        throw CacheError(fmt::format("cache file {}: {}", file, invalid.what()));
    } catch (const json::exception& invalid) {
        throw CacheError(fmt::format("cache file {}: {}", file, invalid.what()));
    }
    return record;
}

void Cache::store(const std::string& key, const Record& record) const
{
    const std::string file = path(key);

    json document;
    document["key"] = key;
    document["record"] = record;
    const std::string text = document.dump(2) + "\n";

    // mkstemp gives each writer its own name, so workers storing the same key
    // at once never share a temporary file
    std::string pattern = (fs::path(folder_) / ("." + key + ".XXXXXX")).string();
    const int descriptor = ::mkstemp(pattern.data());
    if (descriptor < 0) throw CacheError(fmt::format("cannot create a file in {}: {}", folder_, error_text()));

    std::string failure;
    if (::fchmod(descriptor, 0644) != 0) failure = error_text();
    if (failure.empty()) failure = write_all(descriptor, text);
    if (failure.empty() && ::fsync(descriptor) != 0) failure = error_text();
    if (::close(descriptor) != 0 && failure.empty()) failure = error_text();
    if (!failure.empty()) {
        ::unlink(pattern.c_str());
        throw CacheError(fmt::format("cannot write {}: {}", pattern, failure));
    }

    if (::rename(pattern.c_str(), file.c_str()) != 0) {
        const std::string reason = error_text();
        ::unlink(pattern.c_str());
        throw CacheError(fmt::format("cannot rename {} to {}: {}", pattern, file, reason));
    }
}

}  // namespace tact
