// ---------------------------------------------------------------------------
// program.cpp
// External programs run with their output to a log
// ---------------------------------------------------------------------------
#include "engine/program.h"

#include <cerrno>
#include <cstring>
#include <stdexcept>

#include <fcntl.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

namespace tact {

int run_program(std::vector<std::string> arguments, const std::filesystem::path& log, const std::string& what,
                const std::filesystem::path& folder, const std::vector<std::string>* environment)
{
    if (arguments.empty()) throw std::runtime_error("no program to run for " + what);

    // Argument and environment arrays built before fork, because the child
    // may only call async-signal-safe functions
    std::vector<char*> argv;
    for (std::string& text : arguments) argv.push_back(text.data());
    argv.push_back(nullptr);
    std::vector<std::string> variables;
    std::vector<char*> envp;
    if (environment) {
        variables = *environment;
        for (std::string& text : variables) envp.push_back(text.data());
        envp.push_back(nullptr);
    }
    const std::string message = "cannot start " + arguments.front() + ": not found or not executable\n";

    const int log_fd = ::open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    if (log_fd < 0) throw std::runtime_error(log.string() + ": cannot write the " + what + " log: " + std::strerror(errno));
    const int null_fd = ::open("/dev/null", O_RDONLY | O_CLOEXEC);
    if (null_fd < 0) {
        ::close(log_fd);
        throw std::runtime_error(std::string("/dev/null: cannot open: ") + std::strerror(errno));
    }

    const pid_t pid = ::fork();
    if (pid < 0) {
        const int fork_error = errno;
        ::close(log_fd);
        ::close(null_fd);
        throw std::runtime_error("cannot start " + what + ": " + std::strerror(fork_error));
    }
    if (pid == 0) {
        ::dup2(null_fd, STDIN_FILENO);
        ::dup2(log_fd, STDOUT_FILENO);
        ::dup2(log_fd, STDERR_FILENO);
        if (!folder.empty() && ::chdir(folder.c_str()) != 0) ::_exit(126);
        if (environment)
            ::execvpe(argv[0], argv.data(), envp.data());
        else
            ::execvp(argv[0], argv.data());
        [[maybe_unused]] ssize_t written = ::write(STDERR_FILENO, message.data(), message.size());
        ::_exit(127);
    }
    ::close(log_fd);
    ::close(null_fd);

    int status = 0;
    while (::waitpid(pid, &status, 0) < 0)
        if (errno != EINTR) throw std::runtime_error("waiting for " + what + ": " + std::strerror(errno));
    if (WIFEXITED(status)) return WEXITSTATUS(status);
    if (WIFSIGNALED(status)) return 128 + WTERMSIG(status);
    return -1;
}

}  // namespace tact
