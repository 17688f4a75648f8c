def gather(tasks):
    """Run step generators side by side: each yields a list of jobs and is sent their results."""
    tasks = list(tasks)
    outcome = [None] * len(tasks)
    requests = {}
    for number, task in enumerate(tasks):
        try:
            requests[number] = task.send(None)
        except StopIteration as stop:
            outcome[number] = stop.value
    while requests:
        jobs = [job for number in requests for job in requests[number]]
        results = yield jobs
        position = 0
        following = {}
        for number, asked in requests.items():
            share = results[position:position + len(asked)]
            position += len(asked)
            try:
                following[number] = tasks[number].send(share)
            except StopIteration as stop:
                outcome[number] = stop.value
        requests = following
    return outcome


def drive(pool, task):
    """Run one step generator to its end on the pool."""
    try:
        jobs = task.send(None)
        while True:
            jobs = task.send(pool.run(jobs) if jobs else [])
    except StopIteration as stop:
        return stop.value


def single(task):
    """Wrap a generator that yields one job at a time into the list protocol."""
    results = None
    try:
        job = task.send(None)
        while True:
            results = yield [job]
            job = task.send(results[0])
    except StopIteration as stop:
        return stop.value
